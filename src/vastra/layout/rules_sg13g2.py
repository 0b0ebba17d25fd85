"""ihp-sg13g2 layers and the design rules that the primitives use.

Each value carries the rule's name from the kit's layout rules. Lengths are in um.
"""

LAYERS = {
    "diff": (1, 0),
    "tap": (1, 0),
    "poly": (5, 0),
    "contact": (6, 0),
    "met1": (8, 0),
    "met1_pin": (8, 2),
    "met1_label": (8, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "met2": (10, 0),
    "met2_pin": (10, 2),
    "met2_label": (10, 25),
    "nwell": (31, 0),
    "substrate": (40, 0),
}

RULES = {
    # active area
    "diff_width": (0.15, "Act.a"),
    "diff_space": (0.21, "Act.b"),
    "diff_past_gate": (0.23, "Act.c"),
    "tap_contact_enclosure_end": (0.07, "Cnt.c"),
    # gate poly
    "poly_width": (0.13, "Gat.a"),
    "poly_space": (0.18, "Gat.b"),
    "poly_past_diff": (0.18, "Gat.c"),
    "poly_diff_space": (0.07, "Gat.d"),
    "poly_area": (0.09, "Gat.e"),
    # contact
    "contact_size": (0.16, "Cnt.a"),
    "contact_space": (0.18, "Cnt.b"),
    "diff_contact_enclosure": (0.07, "Cnt.c"),
    "diff_contact_enclosure_end": (0.07, "Cnt.c"),
    "poly_contact_enclosure": (0.07, "Cnt.d"),
    "poly_contact_enclosure_end": (0.07, "Cnt.d"),
    "poly_contact_diff_space": (0.14, "Cnt.e"),
    "contact_gate_space": (0.11, "Cnt.f"),
    # first metal
    "met1_width": (0.16, "M1.a"),
    "met1_space": (0.18, "M1.b"),
    "met1_contact_enclosure": (0.0, "M1.c"),
    "met1_contact_enclosure_end": (0.05, "M1.c1"),
    "met1_area": (0.09, "M1.d"),
    # first via and second metal
    "via1_size": (0.19, "V1.a"),
    "via1_space": (0.22, "V1.b"),
    "met1_via1_enclosure": (0.01, "V1.c"),
    "met1_via1_enclosure_end": (0.05, "V1.c1"),
    "met2_width": (0.2, "M2.a"),
    "met2_space": (0.21, "M2.b"),
    "met2_via1_enclosure": (0.005, "M2.c"),
    "met2_via1_enclosure_end": (0.05, "M2.c1"),
    "met2_area": (0.144, "M2.d"),
    # implant and well; pSD.c is the larger of the two enclosures of P+ active (pSD.c1 in the
    # substrate is 0.03), so one value serves taps and PMOS
    "implant_width": (0.31, "pSD.a"),
    "implant_space": (0.31, "pSD.b"),
    "implant_diff_enclosure": (0.18, "pSD.c"),
    "implant_gate_enclosure": (0.3, "pSD.i"),
    "nwell_width": (0.62, "NW.a"),
    "nwell_pdiff_enclosure": (0.31, "NW.c"),
}

# device table of the kit: sg13_lv_nmos and sg13_lv_pmos are drawn from 0.15 um of width (Act.a)
# and 0.13 um of length (Gat.a1, Gat.a2)
DEVICES = {
    "nmos": {"model": "sg13_lv_nmos", "implant": None, "well": None,
             "min_width": 0.15, "min_length": 0.13},
    "pmos": {"model": "sg13_lv_pmos", "implant": "psd", "well": "nwell",
             "min_width": 0.15, "min_length": 0.13},
}

# conductors from the contact up, each with the cut below it and its enclosures (across, along)
# of the cut below and of the cut above; first metal runs up and down, second metal left and right
STACK = {
    "met1": ("contact", ("met1_contact_enclosure", "met1_contact_enclosure_end"),
             ("met1_via1_enclosure", "met1_via1_enclosure_end")),
    "met2": ("via1", ("met2_via1_enclosure_end", "met2_via1_enclosure"), (None, None)),
}
CUTS = {"contact": ("contact_size", "contact_space"), "via1": ("via1_size", "via1_space")}

TAP_IMPLANT = "psd"
# Magic takes P+ active as a substrate tap only under the Substrate layer, as the kit's ptap1
# draws it
TAP_MARKER = "substrate"

GRID = 0.005
