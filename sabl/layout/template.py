import klayout.db as db

from sabl.tech import LAYERS, RULES, TEMPLATE, nm

SITE = TEMPLATE["site_width"]
HEIGHT = TEMPLATE["row_height"]
PITCH = TEMPLATE["m1_track_pitch"]
PIN_TRACKS = [round(TEMPLATE["pin_track_lowest"] + PITCH * k, 3) for k in range(6)]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def add(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(x1, y1, x2, y2))


def label(cell, name, text, x, y):
    trans = db.Trans(nm(x), nm(y))
    shape = cell.shapes(layer(cell.layout(), name)).insert(db.Text(text, trans))
    shape.text_size = nm(TEMPLATE["label_size"])
    shape.text_halign = 1
    shape.text_valign = 1


def tie_contacts(cell, width, y_center):
    half = RULES["Cnt.a"] / 2
    x = TEMPLATE["tie_contact_first"]
    while x + RULES["Cnt.a"] + RULES["Cnt.c"] <= width + 1e-9:
        add(cell, "Cont", x, y_center - half, x + RULES["Cnt.a"], y_center + half)
        x += TEMPLATE["tie_contact_pitch"]


def rails(width):
    half = TEMPLATE["rail_width"] / 2
    return {"VSS": (0.0, -half, width, half), "VDD": (0.0, HEIGHT - half, width, HEIGHT + half)}


def draw_frame(cell, sites):
    width = round(sites * SITE, 3)
    tie = TEMPLATE["tie_height"] / 2
    add(cell, "prBoundary", 0, 0, width, HEIGHT)

    # rails
    for net, rail in rails(width).items():
        add(cell, "Metal1", *rail)
        add(cell, "Metal1.pin", *rail)
        label(cell, "Metal1.text", net, width / 2, (rail[1] + rail[3]) / 2)

    # substrate tie under VSS
    add(cell, "Activ", 0, -tie, width, tie)
    over = TEMPLATE["psd_overhang"]
    add(cell, "pSD", -over, -TEMPLATE["psd_rail_half"], width + over, TEMPLATE["psd_rail_half"])
    tie_contacts(cell, width, 0.0)

    # NWell tie under VDD
    add(cell, "Activ", 0, HEIGHT - tie, width, HEIGHT + tie)
    tie_contacts(cell, width, HEIGHT)

    # NWell
    hang = TEMPLATE["nwell_overhang"]
    add(cell, "NWell", -hang, TEMPLATE["nwell_bottom"], width + hang, TEMPLATE["nwell_top"])
    return width


def draw_pmos_implant(cell, width):
    over = TEMPLATE["psd_overhang"]
    add(cell, "pSD", -over, TEMPLATE["psd_pmos_bottom"], width + over, TEMPLATE["psd_pmos_top"])

