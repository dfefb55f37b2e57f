# ============================================================================
# tech.py     sky130 layer map and design-rule values
# ============================================================================
#
# Layer numbers follow the kit's GDS layer table. Rule values are those of the
# SkyWater SKY130 periphery rules (sections difftap, hvdifftap, hvpoly, poly,
# licon, li, ct, m1 to m4, via to via3, nsd/psd, npc, nwell, hvnwell and hvi),
# keyed by the rule's own name so a reader can look each one up.

DBU = 0.001
GRID = 0.005

# ---------------------------------------------------------------- layers

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "via4":  (71, 44),
    "met5":  (72, 20),
    "hvi":   (75, 20),
    "npc":   (95, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

LABEL_PURPOSE = 5
PIN_PURPOSE = 16
METALS = ("li", "met1", "met2", "met3", "met4", "met5")

# ---------------------------------------------------------------- rules

RULES = {
    # diffusion and tap
    "difftap.1":       0.150,   # width of diff or tap
    "difftap.2":       0.420,   # minimum channel width
    "difftap.3":       0.270,   # diff to diff, tap to tap, diff to non-abutting tap
    "hvdifftap.14":    0.290,   # width of diff inside hvi
    "hvdifftap.15a":   0.300,   # hv diff to hv diff
    "hvdifftap.15b":   0.370,   # n+ diff to non-abutting p+ tap inside hvi
    "hvdifftap.17":    0.330,   # hv nwell enclosure of p+ diff
    "hvdifftap.18":    0.430,   # n+ diff to hv nwell
    "hvdifftap.19":    0.330,   # hv nwell enclosure of n+ tap
    "hvdifftap.20":    0.430,   # p+ tap to hv nwell
    "hvdifftap.22":    0.180,   # hvi enclosure of hv diff or tap
    # poly
    "hvpoly.13":       0.500,   # poly over diff inside hvi
    "poly.2":          0.210,   # poly to poly
    "poly.4":          0.075,   # poly on field to diff
    "poly.5":          0.055,   # poly on field to tap
    "poly.7":          0.250,   # diff extension beyond poly
    "poly.8":          0.130,   # poly extension beyond diff
    # local interconnect contact
    "licon.1":         0.170,   # licon size
    "licon.2":         0.170,   # licon to licon
    "licon.5a":        0.040,   # diff enclosure of licon
    "licon.7":         0.120,   # isolated tap enclosure of licon, one of two adjacent edges
    "licon.8":         0.050,   # poly enclosure of poly licon
    "licon.8a":        0.080,   # poly enclosure of poly licon, one of two adjacent sides
    "licon.11":        0.055,   # licon on diff to gate
    "licon.13":        0.090,   # npc to licon on diff or tap
    "licon.14":        0.190,   # poly licon to diff or tap
    "licon.15":        0.100,   # npc enclosure of poly licon
    "npc.1":           0.270,   # npc width
    "npc.4":           0.090,   # npc to gate
    # implants
    "nsd/psd.1":       0.380,   # nsdm and psdm width
    "nsd/psd.5a":      0.125,   # implant enclosure of diff
    "nsd/psd.5b":      0.125,   # implant enclosure of tap
    "nsd/psd.7":       0.130,   # implant to opposite-type diff or tap
    "licon.9":         0.110,   # poly licon to psdm
    # wells and thick-oxide marker
    "nwell.1":         0.840,   # nwell width
    "hvnwell.8":       2.000,   # hv nwell to any nwell on another net
    "hvi.1":           0.600,   # hvi width
    # local interconnect
    "li.1":            0.170,   # li width
    "li.3":            0.170,   # li to li
    "li.5":            0.080,   # li enclosure of licon, one of two adjacent sides
    "ct.1":            0.170,   # mcon size
    "ct.2":            0.190,   # mcon to mcon
    # metal 1 and via
    "m1.1":            0.140,
    "m1.2":            0.140,
    "m1.3b":           0.280,   # spacing to metal wider than 3 um
    "m1.4":            0.030,   # met1 enclosure of mcon
    "m1.5":            0.060,   # met1 enclosure of mcon, one of two adjacent sides
    "via.1a":          0.150,
    "via.2":           0.170,
    "via.4a":          0.055,   # met1 enclosure of via
    "via.5a":          0.085,   # met1 enclosure of via, one of two adjacent sides
    # metal 2 and via2
    "m2.1":            0.140,
    "m2.2":            0.140,
    "m2.3b":           0.280,
    "m2.4":            0.055,   # met2 enclosure of via
    "m2.5":            0.085,   # met2 enclosure of via, one of two adjacent sides
    "via2.1a":         0.200,
    "via2.2":          0.200,
    "via2.4":          0.040,   # met2 enclosure of via2
    "via2.5":          0.085,   # met2 enclosure of via2, one of two adjacent sides
    # metal 3 and via3
    "m3.1":            0.300,
    "m3.2":            0.300,
    "m3.3d":           0.400,   # spacing to metal wider than 3 um
    "m3.4":            0.065,   # met3 enclosure of via2
    "via3.1":          0.200,
    "via3.2":          0.200,
    "via3.4":          0.060,   # met3 enclosure of via3
    "via3.5":          0.090,   # met3 enclosure of via3, one of two adjacent sides
    # metal 4
    "m4.1":            0.300,
    "m4.2":            0.300,
    "m4.3":            0.065,   # met4 enclosure of via3
    "m4.5b":           0.400,   # spacing to metal wider than 3 um
}

# Cut layers: size, spacing, and the enclosures by the layer below and above
# (all sides, then one of two adjacent sides).
CUTS = {
    "licon": {"size": RULES["licon.1"], "space": RULES["licon.2"],
              "below": ("diff", RULES["licon.5a"], RULES["licon.5a"]), "above": ("li", 0.0, RULES["li.5"])},
    "mcon": {"size": RULES["ct.1"], "space": RULES["ct.2"],
             "below": ("li", 0.0, 0.0), "above": ("met1", RULES["m1.4"], RULES["m1.5"])},
    "via1": {"size": RULES["via.1a"], "space": RULES["via.2"],
             "below": ("met1", RULES["via.4a"], RULES["via.5a"]), "above": ("met2", RULES["m2.4"], RULES["m2.5"])},
    "via2": {"size": RULES["via2.1a"], "space": RULES["via2.2"],
             "below": ("met2", RULES["via2.4"], RULES["via2.5"]), "above": ("met3", RULES["m3.4"], RULES["m3.4"])},
    "via3": {"size": RULES["via3.1"], "space": RULES["via3.2"],
             "below": ("met3", RULES["via3.4"], RULES["via3.5"]), "above": ("met4", RULES["m4.3"], RULES["m4.3"])},
}

# ---------------------------------------------------------------- devices

# Kit names of the thick-oxide devices, and the kit's smallest drawn sizes.
DEVICES = {
    "nfet_g5v0d10v5": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "type": "n", "min_w": RULES["difftap.2"], "min_l": RULES["hvpoly.13"]},
    "pfet_g5v0d10v5": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "type": "p", "min_w": RULES["difftap.2"], "min_l": RULES["hvpoly.13"]},
}


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    return round((whole if abs(steps - whole) < 1e-6 else int(steps) + 1) * GRID, 3)
