# ----------------------------------------------------------------------
# sky130.py
# sky130A technology table for the layout primitives
# ----------------------------------------------------------------------

NAME = "sky130"
PDK  = "sky130A"
DBU  = 0.001
GRID = 0.005

# Device sizes in the netlist are in um on sky130
LENGTH_UNIT = ""

# ----------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------
LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "poly_res":   (66, 13),
    "licon":      (66, 44),
    "li":         (67, 20),
    "li_label":   (67, 5),
    "li_pin":     (67, 16),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "met1_pin":   (68, 16),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2_label": (69, 5),
    "met2_pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3_label": (70, 5),
    "met3_pin":   (70, 16),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4_label": (71, 5),
    "met4_pin":   (71, 16),
    "via4":       (71, 44),
    "met5":       (72, 20),
    "met5_label": (72, 5),
    "met5_pin":   (72, 16),
    "capm":       (89, 44),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "rpm":        (86, 20),
    "urpm":       (79, 20),
    "substrate":  (81, 53),
}

# ----------------------------------------------------------------------
# Design rules in um, by the kit's rule name
# ----------------------------------------------------------------------
RULES = {
    # diffusion and tap
    "difftap.1":  0.15,    # diff or tap width
    "difftap.2":  0.42,    # transistor width
    "difftap.3":  0.27,    # diff or tap spacing
    "difftap.8":  0.18,    # nwell enclosure of p+ diff
    "difftap.9":  0.34,    # n+ diff to nwell
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "difftap.11": 0.13,    # p+ tap to nwell
    "nsd.5a":     0.125,   # nsdm enclosure of diff
    "psd.5a":     0.125,   # psdm enclosure of tap
    "nsd.1":      0.38,    # implant spacing
    "nsd.2":      0.38,    # implant width

    # poly
    "poly.1a":    0.15,    # width
    "poly.2":     0.21,    # spacing
    "poly.4":     0.075,   # poly on field to diff
    "poly.5":     0.055,   # poly on field to tap
    "poly.7":     0.25,    # diff extension beyond gate
    "poly.8":     0.13,    # poly endcap beyond diff
    "poly.9":     0.48,    # poly resistor to poly, diff or tap

    # local interconnect contact
    "licon.1":    0.17,    # size
    "licon.1b":   0.19,    # slot width in a precision resistor
    "licon.1c":   2.0,     # slot length in a precision resistor
    "licon.2":    0.17,    # spacing
    "licon.2c":   0.51,    # slot spacing along the long edges
    "licon.4":    0.09,    # diff or tap contact to npc
    "licon.5a":   0.04,    # diff enclosure
    "licon.5c":   0.06,    # diff enclosure on one pair of sides
    "licon.7":    0.12,    # tap enclosure on one pair of sides
    "licon.8":    0.05,    # poly enclosure
    "licon.8a":   0.08,    # poly enclosure on one pair of sides
    "licon.9":    0.235,   # poly contact to p+ diff or tap, with psdm
    "licon.11":   0.055,   # diff contact to gate
    "licon.14":   0.19,    # poly contact to diff
    "licon.15":   0.1,     # npc enclosure of poly contact
    "npc.1":      0.27,    # npc width
    "npc.2":      0.27,    # npc spacing

    # local interconnect
    "li.1":       0.17,
    "li.3":       0.17,
    "li.5":       0.08,    # enclosure of licon on one pair of sides
    "li.6":       0.0561,  # area, um2

    # mcon and met1
    "ct.1":       0.17,
    "ct.2":       0.19,
    "m1.1":       0.14,
    "m1.2":       0.14,
    "m1.4":       0.03,
    "m1.5":       0.06,    # enclosure of mcon on one pair of sides
    "m1.6":       0.083,   # area, um2

    # via and met2
    "via.1a":     0.15,
    "via.2":      0.17,
    "via.4a":     0.055,
    "via.5a":     0.085,
    "m2.1":       0.14,
    "m2.2":       0.14,
    "m2.4":       0.055,
    "m2.5":       0.085,
    "m2.6":       0.0676,

    # via2 and met3
    "via2.1a":    0.2,
    "via2.2":     0.2,
    "via2.4":     0.04,
    "via2.5":     0.085,
    "m3.1":       0.3,
    "m3.2":       0.3,
    "m3.4":       0.065,
    "m3.6":       0.24,

    # via3 and met4
    "via3.1":     0.2,
    "via3.2":     0.2,
    "via3.4":     0.06,
    "via3.5":     0.09,
    "m4.1":       0.3,
    "m4.2":       0.3,
    "m4.3":       0.065,
    "m4.4a":      0.24,
    "m4.5ab":     0.4,     # spacing next to met4 wider than 3 um

    # via4 and met5
    "via4.1":     0.8,
    "via4.2":     0.8,
    "via4.4":     0.19,    # met4 enclosure
    "m5.1":       1.6,
    "m5.2":       1.6,
    "m5.3":       0.31,    # enclosure of via4
    "m5.4":       4.0,     # area, um2

    # MIM capacitor on met3
    "capm.1":     1.0,     # width
    "capm.2a":    0.84,    # spacing
    "capm.2b":    1.2,     # bottom plate spacing
    "capm.3":     0.14,    # met3 enclosure of capm
    "capm.4":     0.14,    # capm enclosure of via3
    "capm.5":     0.14,    # capm spacing to via3
    "capm.11":    0.5,     # capm to unrelated met3

    # precision poly resistor
    "rpm.1a":     1.27,    # rpm width
    "rpm.1b":     0.35,    # resistor widths, one per kit device
    "rpm.1c":     0.69,
    "rpm.1d":     1.41,
    "rpm.1e":     2.85,
    "rpm.1f":     5.73,
    "rpm.2":      0.84,    # rpm spacing
    "rpm.3":      0.2,     # rpm enclosure of poly
    "rpm.4":      0.11,    # psdm enclosure of resistor
    "rpm.5":      0.095,   # npc enclosure of resistor
}

# Implant edges that IHP sets by rules of their own and sky130 by psd.5a
RULES.update({
    "psd.tap":  RULES["psd.5a"],   # beyond a p+ tap that faces an NMOS row
    "nsd.tap":  RULES["psd.5a"],   # beyond an n+ tap that faces a PMOS row
    "psd.gate": RULES["psd.5a"],   # beyond the gates of a PMOS row
})

# ----------------------------------------------------------------------
# Contacts and vias: cut, lower layer, upper layer, size, spacing,
# lower enclosure, upper enclosure
# ----------------------------------------------------------------------
CUTS = {
    "licon": ("licon", None,   "li",   "licon.1", "licon.2", None,       "li.5"),
    "mcon":  ("mcon",  "li",   "met1", "ct.1",    "ct.2",    None,       "m1.5"),
    "via":   ("via",   "met1", "met2", "via.1a",  "via.2",   "via.5a",   "m2.5"),
    "via2":  ("via2",  "met2", "met3", "via2.1a", "via2.2",  "via2.5",   "m3.4"),
    "via3":  ("via3",  "met3", "met4", "via3.1",  "via3.2",  "via3.5",   "m4.3"),
    "via4":  ("via4",  "met4", "met5", "via4.1",  "via4.2",  "via4.4",   "m5.3"),
}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
DEVICES = {
    "nmos":      "sky130_fd_pr__nfet_01v8",
    "pmos":      "sky130_fd_pr__pfet_01v8",
    "mim":       "sky130_fd_pr__cap_mim_m3_1",
    "resistor":  "sky130_fd_pr__res_high_po",   # width suffix added per segment
}

# Standard cells, read from PDK_ROOT at build time and never copied
STDCELL_LIBRARY = "sky130_fd_sc_hd"
STDCELL_GDS     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
STDCELL_LEF     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
STDCELL_SPICE   = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ----------------------------------------------------------------------
# MIM capacitor stack by function, roles and CUTS kinds
# ----------------------------------------------------------------------
MIM_STACK = {
    "sheet":        "met3",     # bottom plates and vssa
    "plate":        "met4",     # on the top-plate cuts, and the port pads
    "plate_cut":    "via3",
    "plate_inset":  0.0,        # plate metal inside the capm edge
    "keepout":      None,       # plate metal to a capm it does not contact
    "across":       "met4",     # stubs, dummy ties and buses
    "along":        "met5",     # tracks and drops
    "joint":        "via4",     # across to along
    "tie_cut":      "via3",     # plate metal down to the sheet
    "along_width":  "m5.1",
    "along_space":  "m5.2",
    "across_space": "m4.5ab",
    "plate_space":  "m4.5ab",
    "sheet_span":   None,       # widest solid sheet outside the capm
    "size_keys":    ("W", "L"),
}

# Largest MIM side that the kit's device generator accepts
MIM_SIDE_MAX = 30.0

# ----------------------------------------------------------------------
# Primitive sizes
# ----------------------------------------------------------------------
SIZES = {
    "switch":        {"fingers":        6,       # plus a dummy at each end
                      "width":          4.7,     # per finger, um
                      "length":         0.15,
                      "contact_length": 0.36,    # source or drain between gates
                      "strap_width":    1.2,     # met2 drain and source straps
                      "tap_width":      0.41,
                      "edge":           0.15},   # psdm margin beyond the taps
    "guard_ring":    {"inner":          (0.0, 0.0, 41.115, 12.06),   # four switches at 10 um pitch
                      "width":          0.5},    # tap, um
    "mim_array":     {"units":       10,       # per capacitor, one a core row
                      "width":       28.135,   # capm, um
                      "length":      28.135,
                      "gap":         2.0,
                      "track":       2.0,      # met5 top-plate track
                      "track_space": 2.96,     # also from the plates
                      "port_pitch":  10.0},
    "poly_resistor": {"width":    2.85,    # sky130_fd_pr__res_high_po_2p85, um
                      "length":   3.095,   # body, poly_res (66/13), um
                      "segments": 2},      # in series, 0.496 kohm each at tt
    "switch_core":   {"switch_pitch":    10.0,    # equal to the capacitor port pitch
                      "ring_side":       2.0,     # switch to ring, um
                      "ring_end":        3.0,
                      "drop":            12.0,    # switch top below the array
                      "stack":           2.0,     # met2 to met4 stack under each port
                      "stack_clearance": 1.0,
                      "bus":             1.0,     # rfout on met3
                      "body_tie":        0.4,
                      "body_tie_x":      3.0,
                      "gate_feed":       0.5,
                      "port_length":     2.0,
                      "resistor_gap":    3.0,
                      "ground_pad":      2.0},
    # Three inverting stages: the first two speed the rising edge at the
    # gate against the falling one, taking back most of the gap that the
    # nand2b gating leaves; the last stage's pull-down is the stronger.
    "driver_chain":  {"stages":         ((0.8, 2.2, 1),   # nmos, pmos total width in um, fingers
                                         (5.0, 3.0, 2),
                                         (7.5, 12.0, 3)),
                      "length":         0.15,
                      "contact_length": 0.36,
                      "tap_width":      0.41},
    "mos_decap":     {"rows":           2,       # an NMOS and a PMOS row each
                      "nmos_width":     4.5,     # per finger, um
                      "nmos_length":    1.0,
                      "nmos_fingers":   7,
                      "pmos_width":     4.5,
                      "pmos_length":    1.0,
                      "pmos_fingers":   7,
                      "contact_length": 0.36,
                      "tap_width":      0.41},
    "shielded_route": {"metal":        "met2",
                       "length":       40.0,    # signal, um
                       "width":        0.3,
                       "shield_width": 0.3,
                       "space":        0.3,     # signal to shield
                       # width and spacing rules, also of the strap metal
                       "metal_rules":  {"met1": ("m1.1", "m1.2"),
                                        "met2": ("m2.1", "m2.2"),
                                        "met3": ("m3.1", "m3.2"),
                                        "met4": ("m4.1", "m4.2")}},
    "phase_generator": {"flop":             "dfxtp_2",
                        "gate":             "nand2b_4",
                        "tap_spacing":      14.0,    # tap to tap in a row, um
                        "centre_taps":      5,       # centre column, two phase risers and a shield
                        "track_pitch":      0.63,    # met3 levels
                        "quiet_space":      1.26,    # met3 levels of unrelated nets
                        "port_pitch":       1.86,    # phase ports on the north edge
                        "port_length":      0.5,
                        "feed_offset":      0.6,     # f1 riser beside the upper flop's D
                        "length_tolerance": 0.02},   # q and ph routes of the four paths
    "npath_filter":  {"overlap":        0.3,     # wire into a block's pin, um
                      "bus":            1.0,     # vddd and vssd on met3
                      "bus_inset":      1.0,     # vddd bus above the driver rails' ends
                      "bus_space":      1.0,
                      "decap_gap":      3.0,     # decap east of the last driver
                      "track_pitch":    0.63,    # phase channel, one met3 track a phase
                      "channel_margin": 0.8,     # outer track centre to the pins
                      "spine":          1.0,     # met2 supply spines west of the drivers
                      "spine_gap":      1.0,
                      "port_length":    2.0,
                      "clock_gap":      1.0,     # clk4x pin to the clock route
                      "tie":            0.5,     # clock shield strap to the vssd bus on met4
                      "marker_margin":  1.0},    # 81/53 beyond the digital blocks
}
