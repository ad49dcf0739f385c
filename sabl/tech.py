# SG13G2 technology for the SABL generators, in um
#
# RULES holds values from "SG13G2 Layout Rules" (rev. 0.4 in the kit), keyed by
# rule name. TEMPLATE holds the kit's row template as the stdcell LEF and GDS draw
# it. The lower-case names at the end are the ones lclayout reads from a tech file.

# LAYOUT RULES
RULES = {
    "Grid": 0.005,
    "NW.a": 0.62,
    "NW.b": 0.62,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.e": 0.30,
    "pSD.g": 0.09,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "pSD.k": 0.25,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g1": 0.09,
    "Cnt.g2": 0.09,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.00,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.c1": 0.05,
    "M2.d": 0.144,
    "LU.a": 20.0,
    "LU.b": 20.0,
}

# KIT TEMPLATE
TEMPLATE = {
    "site_width": 0.48,
    "row_height": 3.78,
    "m1_track_pitch": 0.42,
    "m2_track_pitch": 0.42,
    "rail_width": 0.44,
    "tie_height": 0.30,
    "tie_contact_pitch": 0.48,
    "tie_contact_first": 0.16,
    "nwell_bottom": 1.75,
    "nwell_top": 4.17,
    "nwell_overhang": 0.24,
    "psd_overhang": 0.07,
    "psd_rail_half": 0.18,
    "psd_pmos_bottom": 1.76,
    "psd_pmos_top": 3.60,
    "pin_track_lowest": 0.84,
    "pin_track_highest": 2.94,
    "pin_length_least": 1.1,
    "label_size": 0.2,
}

# GDS LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}


def rule(name):
    return RULES[name]


def nm(value):
    return int(round(value * 1000))


def snap(value):
    grid = RULES["Grid"]
    return round(round(value / grid) * grid, 3)


# LCLAYOUT
# Module attributes read by LibreCell's lclayout 0.0.18, in nm, under the layer
# names lclayout uses inside (lclayout.layout.layers).
l_nwell, l_pwell, l_nplus, l_pplus = "nwell", "pwell", "nplus", "pplus"
l_ndiffusion, l_pdiffusion, l_poly = "ndiffusion", "pdiffusion", "poly"
l_ndiff_contact, l_pdiff_contact, l_poly_contact = "ndiff_contact", "pdiff_contact", "poly_contact"
l_metal1, l_metal1_label, l_metal1_pin = "metal1", "metal1_label", "metal1_pin"
l_via1, l_metal2, l_metal2_label, l_metal2_pin = "via1", "metal2", "metal2_label", "metal2_pin"
l_abutment_box = "abutment_box"

# Router preferences and units, not layout rules
LCLAYOUT_CHOICES = {
    "database unit in m": 1e-9,
    "channel width scale": 1.0,
    "Metal1 cost per nm": 1,
    "GatPoly cost per nm": 4,
    "contact or via cost in Metal1 tracks": 1,
    "bend cost in Metal1 tracks": 1,
    "Via1 cuts": 1,
    "contact cuts": 1,
    "NWell to pwell gap (the kit draws no pwell)": 0,
}


def nm2(area):
    return int(round(area * 1e6))


def half(length):
    return length // 2


def tracks(count):
    return count * nm(TEMPLATE["m1_track_pitch"])


def row_edges():
    return [0, nm(TEMPLATE["row_height"])]


def pin_track_ys():
    lowest = nm(TEMPLATE["pin_track_lowest"])
    highest = nm(TEMPLATE["pin_track_highest"])
    return list(range(lowest, highest + nm(RULES["Grid"]), nm(TEMPLATE["m1_track_pitch"])))


db_unit = LCLAYOUT_CHOICES["database unit in m"]
transistor_channel_width_sizing = LCLAYOUT_CHOICES["channel width scale"]

# cell frame and gate pitch
unit_cell_width = nm(TEMPLATE["site_width"])
unit_cell_height = nm(TEMPLATE["row_height"])
routing_grid_pitch_x = half(unit_cell_width)
routing_grid_pitch_y = nm(TEMPLATE["m1_track_pitch"])
grid_offset_x = routing_grid_pitch_x
grid_offset_y = nm(TEMPLATE["pin_track_lowest"])

# The tracks next to the rails are left out: a wire there breaks M1.b to the rail.
grid_ys = sorted(set(row_edges() + pin_track_ys()))

# devices
gate_length = nm(RULES["Gat.a"])
gate_length_nmos = nm(RULES["Gat.a"])
gate_length_pmos = nm(RULES["Gat.a"])
gate_extension = nm(RULES["Gat.c"])
minimum_gate_width_nfet = nm(RULES["Act.a"])
minimum_gate_width_pfet = nm(RULES["Act.a"])

# Devices keep off the ties our template adds: tie Activ, then Gat.d, then the end cap.
transistor_offset_y = nm(TEMPLATE["tie_height"] / 2 + RULES["Gat.d"] + RULES["Gat.c"])

# rails and pins
power_rail_width = nm(TEMPLATE["rail_width"])
power_layer = [l_metal1]
pin_layer = l_metal1
minimum_pin_width = nm(RULES["M1.a"])

# layers
layermap = {
    l_nwell: LAYERS["NWell"],
    l_ndiffusion: LAYERS["Activ"],
    l_pdiffusion: LAYERS["Activ"],
    l_pplus: LAYERS["pSD"],
    l_nplus: LAYERS["nSD"],
    l_poly: LAYERS["GatPoly"],
    l_ndiff_contact: LAYERS["Cont"],
    l_pdiff_contact: LAYERS["Cont"],
    l_poly_contact: LAYERS["Cont"],
    l_metal1: LAYERS["Metal1"],
    l_metal1_label: LAYERS["Metal1.text"],
    l_metal1_pin: LAYERS["Metal1.pin"],
    l_via1: LAYERS["Via1"],
    l_metal2: LAYERS["Metal2"],
    l_metal2_label: LAYERS["Metal2.text"],
    l_metal2_pin: LAYERS["Metal2.pin"],
    l_abutment_box: LAYERS["prBoundary"],
}

# The kit derives n+ from Activ outside pSD and draws no pwell, so neither is written.
output_map = {name: number for name, number in layermap.items() if name != l_nplus}

# routing
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
}

wire_width = {
    l_poly: nm(RULES["Gat.a"]),
    l_metal1: nm(RULES["M1.a"]),
    l_metal2: nm(RULES["M2.a"]),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_ndiff_contact: nm(RULES["Cnt.a"]),
    l_pdiff_contact: nm(RULES["Cnt.a"]),
    l_poly_contact: nm(RULES["Cnt.a"]),
    l_via1: nm(RULES["V1.a"]),
}

min_spacing = {
    (l_ndiffusion, l_ndiffusion): nm(RULES["Act.b"]),
    (l_pdiffusion, l_pdiffusion): nm(RULES["Act.b"]),
    (l_ndiffusion, l_pdiffusion): nm(RULES["Act.b"]),
    (l_nwell, l_nwell): nm(RULES["NW.b"]),
    (l_nwell, l_pwell): LCLAYOUT_CHOICES["NWell to pwell gap (the kit draws no pwell)"],
    (l_poly, l_poly): nm(RULES["Gat.b"]),
    (l_poly, l_ndiffusion): nm(RULES["Gat.d"]),
    (l_poly, l_pdiffusion): nm(RULES["Gat.d"]),
    (l_poly, l_ndiff_contact): nm(RULES["Cnt.f"]),
    (l_poly, l_pdiff_contact): nm(RULES["Cnt.f"]),
    (l_poly_contact, l_ndiffusion): nm(RULES["Cnt.e"]),
    (l_poly_contact, l_pdiffusion): nm(RULES["Cnt.e"]),
    (l_ndiff_contact, l_ndiff_contact): nm(RULES["Cnt.b"]),
    (l_pdiff_contact, l_pdiff_contact): nm(RULES["Cnt.b"]),
    (l_poly_contact, l_poly_contact): nm(RULES["Cnt.b"]),
    (l_ndiff_contact, l_poly_contact): nm(RULES["Cnt.b"]),
    (l_pdiff_contact, l_poly_contact): nm(RULES["Cnt.b"]),
    (l_ndiff_contact, l_pdiff_contact): nm(RULES["Cnt.b"]),
    (l_metal1, l_metal1): nm(RULES["M1.b"]),
    (l_via1, l_via1): nm(RULES["V1.b"]),
    (l_metal2, l_metal2): nm(RULES["M2.b"]),
}

minimum_width = {
    l_poly: nm(RULES["Gat.a"]),
    l_metal1: nm(RULES["M1.a"]),
    l_metal2: nm(RULES["M2.a"]),
}

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): nm(RULES["Cnt.c"]),
    (l_pdiffusion, l_pdiff_contact): nm(RULES["Cnt.c"]),
    (l_poly, l_poly_contact): nm(RULES["Cnt.d"]),
    (l_metal1, l_ndiff_contact): nm(RULES["M1.c1"]),
    (l_metal1, l_pdiff_contact): nm(RULES["M1.c1"]),
    (l_metal1, l_poly_contact): nm(RULES["M1.c1"]),
    (l_metal1, l_via1): nm(RULES["V1.c1"]),
    (l_metal2, l_via1): nm(RULES["M2.c1"]),
    (l_nwell, l_pdiffusion): nm(RULES["NW.c"]),
    (l_pplus, l_pdiff_contact): nm(RULES["Cnt.g2"]),
    (l_nplus, l_ndiff_contact): nm(RULES["Cnt.g1"]),
}

minimum_notch = {
    l_ndiffusion: nm(RULES["Act.b"]),
    l_pdiffusion: nm(RULES["Act.b"]),
    l_poly: nm(RULES["Gat.b"]),
    l_metal1: nm(RULES["M1.b"]),
    l_metal2: nm(RULES["M2.b"]),
    l_nwell: nm(RULES["NW.b"]),
}

min_area = {
    l_metal1: nm2(RULES["M1.d"]),
    l_metal2: nm2(RULES["M2.d"]),
}

connectable_layers = {l_nwell}

# router costs
orientation_change_penalty = tracks(LCLAYOUT_CHOICES["bend cost in Metal1 tracks"])
weights_horizontal = {
    l_poly: LCLAYOUT_CHOICES["GatPoly cost per nm"],
    l_metal1: LCLAYOUT_CHOICES["Metal1 cost per nm"],
}
weights_vertical = dict(weights_horizontal)
via_weights = {
    (l_metal1, l_ndiffusion): tracks(LCLAYOUT_CHOICES["contact or via cost in Metal1 tracks"]),
    (l_metal1, l_pdiffusion): tracks(LCLAYOUT_CHOICES["contact or via cost in Metal1 tracks"]),
    (l_metal1, l_nplus): tracks(LCLAYOUT_CHOICES["contact or via cost in Metal1 tracks"]),
    (l_metal1, l_pplus): tracks(LCLAYOUT_CHOICES["contact or via cost in Metal1 tracks"]),
    (l_metal1, l_poly): tracks(LCLAYOUT_CHOICES["contact or via cost in Metal1 tracks"]),
    (l_metal1, l_metal2): tracks(LCLAYOUT_CHOICES["contact or via cost in Metal1 tracks"]),
}
multi_via = {
    (l_metal1, l_poly): LCLAYOUT_CHOICES["contact cuts"],
    (l_metal1, l_metal2): LCLAYOUT_CHOICES["Via1 cuts"],
}
