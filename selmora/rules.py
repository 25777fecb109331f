"""SKY130 layers and the rule values that the generators draw to."""

# Rule names are those of the kit's KLayout deck (sky130A_mr.drc) where that deck
# has the rule. The deck leaves out most thick-oxide, implant and enclosure rules,
# so those carry the names of the kit's periphery rule table, which Magic's rules
# also quote.

KIT = "sky130"
PDK = "sky130A"
DBU = 0.001
GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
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
    "capm": (89, 44),
    "polyres": (66, 13),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}

# Guard-ring labels sit on a layer that neither the DRC deck nor Magic reads, so the
# text "ring ptap VSS pair" names the ring without becoming a net name.
RING_LABEL_LAYER = (236, 0)

RULES = {
    # devices
    "hvpoly.13": 0.50,      # min poly width over diff inside hvi (gate length)
    "nhv_model.wmin": 0.42,  # least finger width binned in the kit's g5v0d10v5 models
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,        # poly to diff spacing
    "poly.7": 0.25,         # diff extension past gate
    "poly.8": 0.13,         # poly endcap past diff
    # diffusion and tap
    "difftap.1": 0.15,
    "difftap.3": 0.27,
    "hvdifftap.14": 0.29,   # diff width inside hvi
    "hvdifftap.15a": 0.30,  # hv diff to hv diff
    "hvdifftap.15b": 0.37,  # n+ diff to p+ tap inside hvi
    "hvdifftap.22": 0.18,   # hvi enclosure of diff and tap
    "hvdifftap.17": 0.33,   # n-well enclosure of hv p+ diff
    "hvdifftap.18": 0.43,   # n+ diff to hv n-well
    "hvdifftap.19": 0.33,   # n-well enclosure of hv n+ tap
    "hvdifftap.20": 0.43,   # p+ tap to hv n-well
    "hvi.1": 0.60,
    "hvi.2a": 0.70,
    "hvntm.1": 0.70,
    "hvntm.2": 0.70,
    "hvntm.3": 0.185,       # hvntm enclosure of n+ diff inside hvi
    "hvntm.6a": 0.185,      # hvntm to p+ tap
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "nwell.7": 4.50,        # n-well to deep n-well
    "nwell.8": 2.00,        # hv n-well to n-well on another net
    "dnwell.2": 6.30,       # deep n-well to deep n-well
    # implants
    "nsdm.1": 0.38,
    "nsdm.2": 0.38,
    "psdm.1": 0.38,
    "psdm.2": 0.38,
    "nsd.5a": 0.125,        # implant enclosure of diff and tap
    # contacts
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.4": 0.09,        # licon on diff to npc
    "licon.5a": 0.04,       # diff enclosure of licon
    "licon.5c": 0.06,       # diff enclosure of licon, one direction
    "licon.7": 0.12,        # tap enclosure of licon, one direction
    "licon.8": 0.05,        # poly enclosure of licon
    "licon.8a": 0.08,       # poly enclosure of licon, one direction
    "licon.11": 0.055,      # licon on diff to gate
    "licon.14": 0.19,       # poly licon to diff
    "licon.15": 0.10,       # npc enclosure of poly licon
    "npc.1": 0.27,
    "npc.2": 0.27,
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,           # li enclosure of licon on one of two adjacent sides
    "li.6": 0.0561,         # min li area, um2
    # mcon and metal 1
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.3ab": 0.28,         # spacing to metal wider than 3 um
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon, one of two adjacent sides
    "m1.6": 0.083,          # min met1 area, um2
    # via and metal 2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,        # met1 enclosure of via
    "via.5a": 0.085,        # met1 enclosure of via, one of two adjacent sides
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,          # met2 enclosure of via
    "m2.5": 0.085,          # met2 enclosure of via, one of two adjacent sides
    "m2.6": 0.0676,
    # via2 and metal 3
    "via2.1a": 0.20,
    "via2.2": 0.20,
    "via2.4": 0.04,         # met2 enclosure of via2
    "via2.4a": 0.085,       # met2 enclosure of via2, one of two adjacent sides
    "m3.1": 0.30,
    "m3.2": 0.30,
    "m3.4": 0.065,          # met3 enclosure of via2
    # via3 and the MIM capacitor
    "via3.1": 0.20,
    "via3.2": 0.20,
    "capm.2a": 0.84,
    "capm.2b": 1.2,         # bottom plate to other met3
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    # precision poly resistors
    "rpm.1a": 1.27,
    "urpm.1a": 1.27,
    "licon.1b": 0.19,       # width of a licon slot in a poly resistor
    "licon.1c": 2.0,        # length of a licon slot in a poly resistor
    # latch-up
    "LU.2": 15.0,           # n diff to p tap
}


def nm(value_um):
    """Micrometres to database units, which must land on the 5 nm grid."""
    units = round(value_um / DBU)
    if abs(units * DBU - value_um) > 1e-9 or units % round(GRID / DBU):
        raise ValueError(f"{value_um} um is off the {GRID} um manufacturing grid (x.1b)")
    return units


def rule(name):
    return RULES[name]


def rule_nm(name):
    return nm(RULES[name])


# sizes the generators build from, in dbu
CONTACT = rule_nm("licon.1")
CONTACT_PITCH = CONTACT + rule_nm("licon.2")
MCON = rule_nm("ct.1")
MCON_PITCH = MCON + rule_nm("ct.2")
VIA = rule_nm("via.1a")
VIA2 = rule_nm("via2.1a")
TAP_ENCLOSURE = rule_nm("licon.7")
# li.5 plus 5 nm, so that li1 over a single contact also meets the area rule li.6
LI_END = rule_nm("li.5") + 5

