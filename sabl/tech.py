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
