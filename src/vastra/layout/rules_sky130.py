"""sky130A layers and the design rules that the primitives use.

Each value carries the rule's name from the kit's periphery design rules. Lengths are in um.
"""

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "contact": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "met5_pin": (72, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "polyres": (66, 13),
    "boundary": (235, 4),
}

RULES = {
    # diffusion and tap
    "diff_width": (0.15, "difftap.1"),
    "diff_space": (0.27, "difftap.3"),
    "tap_contact_enclosure_end": (0.12, "licon.7"),
    # poly
    "poly_width": (0.15, "poly.1a"),
    "poly_space": (0.21, "poly.2"),
    "poly_diff_space": (0.075, "poly.4"),
    "diff_past_gate": (0.25, "poly.7"),
    "poly_past_diff": (0.13, "poly.8"),
    # local interconnect contact
    "contact_size": (0.17, "licon.1"),
    "contact_space": (0.17, "licon.2"),
    "diff_contact_enclosure": (0.04, "licon.5a"),
    "diff_contact_enclosure_end": (0.06, "licon.5c"),
    "poly_contact_enclosure": (0.05, "licon.8"),
    "poly_contact_enclosure_end": (0.08, "licon.8a"),
    "contact_gate_space": (0.055, "licon.11"),
    "poly_contact_diff_space": (0.19, "licon.14"),
    "npc_poly_contact_enclosure": (0.1, "licon.15"),
    "npc_diff_contact_space": (0.09, "licon.13"),
    "npc_width": (0.27, "npc.1"),
    "npc_space": (0.27, "npc.2"),
    # local interconnect
    "li_width": (0.17, "li.1"),
    "li_space": (0.17, "li.3"),
    "li_licon_enclosure_end": (0.08, "li.5"),
    "li_area": (0.0561, "li.6"),
    "li_mcon_enclosure": (0.0, "ct.4"),
    # mcon and met1
    "mcon_size": (0.17, "ct.1"),
    "mcon_space": (0.19, "ct.2"),
    "met1_width": (0.14, "m1.1"),
    "met1_space": (0.14, "m1.2"),
    "met1_mcon_enclosure": (0.03, "m1.4"),
    "met1_mcon_enclosure_end": (0.06, "m1.5"),
    "met1_area": (0.083, "m1.6"),
    # via1 and met2
    "via1_size": (0.15, "via.1a"),
    "via1_space": (0.17, "via.2"),
    "met1_via1_enclosure": (0.055, "via.4a"),
    "met1_via1_enclosure_end": (0.085, "via.5a"),
    "met2_width": (0.14, "m2.1"),
    "met2_space": (0.14, "m2.2"),
    "met2_via1_enclosure": (0.055, "m2.4"),
    "met2_via1_enclosure_end": (0.085, "m2.5"),
    "met2_area": (0.0676, "m2.6"),
    # via2 and met3
    "via2_size": (0.2, "via2.1a"),
    "via2_space": (0.2, "via2.2"),
    "met2_via2_enclosure": (0.04, "via2.4"),
    "met2_via2_enclosure_end": (0.085, "via2.4a"),
    "met3_width": (0.3, "m3.1"),
    "met3_space": (0.3, "m3.2"),
    "met3_via2_enclosure": (0.065, "m3.4"),
    "met3_area": (0.24, "m3.6"),
    # via3 and met4
    "via3_size": (0.2, "via3.1"),
    "via3_space": (0.2, "via3.2"),
    "met3_via3_enclosure": (0.06, "via3.4"),
    "met3_via3_enclosure_end": (0.09, "via3.5"),
    "met4_width": (0.3, "m4.1"),
    "met4_space": (0.3, "m4.2"),
    "met4_via3_enclosure": (0.065, "m4.3"),
    "met4_area": (0.24, "m4.4a"),
    # MIM capacitor. Other third metal keeps capm.2b from the bottom plate, which the kit's
    # KLayout deck checks as capm.2b_a and Magic as capm.11 from capm; capm.8 is Magic's value.
    "capm_width": (1.0, "capm.1"),
    "capm_space": (0.84, "capm.2a"),
    "bottom_plate_space": (1.2, "capm.2b"),
    "met3_capm_enclosure": (0.14, "capm.3"),
    "capm_via3_enclosure": (0.14, "capm.4"),
    "capm_via3_space": (0.14, "capm.5"),
    "capm_via2_space": (0.1, "capm.8"),
    "capm_met3_space": (0.5, "capm.11"),
    # via4 and met5
    "via4_size": (0.8, "via4.1"),
    "via4_space": (0.8, "via4.2"),
    "met4_via4_enclosure": (0.19, "via4.4"),
    "met5_width": (1.6, "m5.1"),
    "met5_space": (1.6, "m5.2"),
    "met5_via4_enclosure": (0.31, "m5.3"),
    "met5_area": (4.0, "m5.4"),
    # latch-up: the farthest any n-diffusion may lie from a substrate tap
    "substrate_tap_reach": (15.0, "LU.2"),
    # implants
    "implant_width": (0.38, "nsd.1"),
    "implant_space": (0.38, "nsd.2"),
    "implant_diff_enclosure": (0.125, "nsd.5a"),
    "implant_tap_enclosure": (0.125, "nsd.5b"),
    "nwell_width": (0.84, "nwell.1"),
    "nwell_pdiff_enclosure": (0.18, "difftap.8"),
    "nwell_ntap_enclosure": (0.18, "difftap.10"),
    "implant_opposite_space": (0.13, "nsd.7"),
    # precision poly resistor
    "resistor_0p35_width": (0.35, "rpm.1b"),
    "resistor_0p69_width": (0.69, "rpm.1c"),
    "resistor_1p41_width": (1.41, "rpm.1d"),
    "resistor_2p85_width": (2.85, "rpm.1e"),
    "resistor_5p73_width": (5.73, "rpm.1f"),
    "resistor_0p35_contacts": (1, "rpm.1g"),
    "resistor_0p69_contacts": (1, "rpm.1h"),
    "resistor_1p41_contacts": (2, "rpm.1i"),
    "resistor_2p85_contacts": (4, "rpm.1j"),
    "resistor_5p73_contacts": (8, "rpm.1k"),
    "rpm_width": (1.27, "rpm.1a"),
    "rpm_resistor_enclosure": (0.2, "rpm.3"),
    "psdm_resistor_enclosure": (0.11, "rpm.4"),
    "npc_resistor_enclosure": (0.095, "rpm.5"),
    "resistor_contact_width": (0.19, "licon.1b"),
    "resistor_contact_length": (2.0, "licon.1c"),
    "resistor_contact_space": (0.51, "licon.2c"),
}

# device table of the kit: nfet_01v8 and pfet_01v8 are drawn from 0.42 um of width and
# 0.15 um of length
DEVICES = {
    "nmos": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nsdm", "well": None,
             "min_width": 0.42, "min_length": 0.15},
    "pmos": {"model": "sky130_fd_pr__pfet_01v8", "implant": "psdm", "well": "nwell",
             "min_width": 0.42, "min_length": 0.15},
}

# res_high_po, which Magic extracts from poly under rpm, polyres, psdm and npc. Each width of
# rpm.1b to rpm.1f is named with the count of head contacts that goes with it. The layers that
# cover the whole resistor are given with the rules by which they enclose its poly and their least
# width. The sheet resistance is the nominal body resistance of the kit's res_high_po model
# (parameter sw_sky130_fd_pr__res_high_po_rs).
POLY_RESISTOR = {
    "model": "sky130_fd_pr__res_high_po",
    "sheet_ohms": 325.0,
    "widths": ("resistor_0p35", "resistor_0p69", "resistor_1p41", "resistor_2p85",
               "resistor_5p73"),
    "marker": "polyres",
    "covers": (("psdm", "psdm_resistor_enclosure", "implant_width"),
               ("npc", "npc_resistor_enclosure", "npc_width"),
               ("rpm", "rpm_resistor_enclosure", "rpm_width")),
}

# cap_mim_m3_1, which Magic extracts from capm over third metal: the top plate is reached through
# third vias on capm to fourth metal, and the bottom plate is the third metal around it
MIM_CAPACITOR = {
    "model": "sky130_fd_pr__cap_mim_m3_1",
    "plate": "capm",
    "bottom": "met3",
    "cut": "via3",
    "top": "met4",
}

# conductors from the contact up, each with the cut below it and its enclosures (across, along)
# of the cut below and of the cut above; first and third metal run up and down, second metal left
# and right
STACK = {
    "li": ("contact", ("li_licon_enclosure_end", "li_licon_enclosure_end"),
           ("li_mcon_enclosure", "li_mcon_enclosure")),
    "met1": ("mcon", ("met1_mcon_enclosure", "met1_mcon_enclosure_end"),
             ("met1_via1_enclosure", "met1_via1_enclosure_end")),
    "met2": ("via1", ("met2_via1_enclosure_end", "met2_via1_enclosure"),
             ("met2_via2_enclosure_end", "met2_via2_enclosure")),
    "met3": ("via2", ("met3_via2_enclosure", "met3_via2_enclosure"),
             ("met3_via3_enclosure_end", "met3_via3_enclosure")),
    "met4": ("via3", ("met4_via3_enclosure", "met4_via3_enclosure"),
             ("met4_via4_enclosure", "met4_via4_enclosure")),
    "met5": ("via4", ("met5_via4_enclosure", "met5_via4_enclosure"), (None, None)),
}
CUTS = {"contact": ("contact_size", "contact_space"), "mcon": ("mcon_size", "mcon_space"),
        "via1": ("via1_size", "via1_space"), "via2": ("via2_size", "via2_space"),
        "via3": ("via3_size", "via3_space"), "via4": ("via4_size", "via4_space")}

# sheet resistance of each conductor in ohms per square, from the resist lines of the kit's
# Magic technology file
SHEET_OHMS = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047,
              "met5": 0.029}

TAP_IMPLANT = "psdm"
NTAP_IMPLANT = "nsdm"
# Magic finds the substrate under a tap ring without a marker on this kit
TAP_MARKER = None

GRID = 0.005
