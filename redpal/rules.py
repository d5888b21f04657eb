# ----------------------------------------------------------------------
# rules.py    SKY130 design rules in use, in nm
# ----------------------------------------------------------------------
"""Design rules under the kit's own names, in nm (areas in nm^2).

tests/test_rules.py reads every value back from the kit's Magic
technology file and, where it states the rule, from the KLayout deck.
"""

# ----------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------

FRONT = {
    "nwell.1":      840,    # width
    "nwell.2a":     1270,   # spacing
    "diff/tap.1":   150,    # width
    "diff/tap.2":   420,    # transistor width
    "diff/tap.3":   270,    # diffusion spacing
    "diff/tap.8":   180,    # n-well overlap of p-diffusion
    "diff/tap.9":   340,    # n-diffusion spacing to n-well
    "diff/tap.10":  180,    # n-well overlap of n-tap
    "diff/tap.11":  130,    # p-tap spacing to n-well
    "poly.1a":      150,    # width
    "poly.2":       210,    # spacing
    "poly.4":       75,     # spacing to diffusion
    "poly.5":       55,     # spacing to tap
    "poly.7":       250,    # diffusion overhang of gate
    "poly.8":       130,    # poly overhang of gate
    "nsd.5a":       125,    # nsdm enclosure of diffusion
    "psd.5a":       125,    # psdm enclosure of diffusion
    "npc.1":        270,    # npc width
    "npc.2":        270,    # npc spacing
}

# ----------------------------------------------------------------------
# Contacts and local interconnect
# ----------------------------------------------------------------------

CONTACT = {
    "licon.1":      170,    # contact size
    "licon.2":      170,    # contact spacing
    "licon.5a":     40,     # diffusion enclosure
    "licon.5c":     60,     # diffusion enclosure, one direction
    "licon.7":      120,    # tap enclosure, one direction
    "licon.8":      50,     # poly enclosure
    "licon.8a":     80,     # poly enclosure, one direction
    "licon.11":     55,     # diffusion contact to gate
    "licon.9":      110,    # poly contact to p-diffusion, beyond psdm.5a
    "licon.14":     190,    # poly contact to diffusion
    "li.1":         170,    # width
    "li.3":         170,    # spacing
    "li.5":         80,     # enclosure of contact, one direction
    "li.6":         56100,  # area, nm^2
    "ct.1":         170,    # mcon size
    "ct.2":         190,    # mcon spacing
}

# ----------------------------------------------------------------------
# Metals and vias
# ----------------------------------------------------------------------

METAL = {
    "met1.1":       140,    # width
    "met1.2":       140,    # spacing
    "met1.4":       30,     # enclosure of mcon
    "met1.5":       60,     # enclosure of mcon, one direction
    "met1.6":       83000,  # area, nm^2
    "via.1a":       150,    # via size
    "via.2":        170,    # via spacing
    "via.4a":       55,     # met1 enclosure of via
    "via.5a":       85,     # met1 enclosure of via, one direction
    "met2.1":       140,
    "met2.2":       140,
    "met2.4":       55,     # enclosure of via
    "met2.5":       85,     # enclosure of via, one direction
    "met2.6":       67600,
    "via2.1a":      200,
    "via2.2":       200,
    "via2.4":       40,     # met2 enclosure of via2
    "via2.4a":      85,     # met2 enclosure of via2, one direction
    "met3.1":       300,
    "met3.2":       300,
    "met3.4":       65,     # enclosure of via2
    "met3.6":       240000,
    "via3.1":       200,
    "via3.2":       200,
    "via3.4":       60,     # met3 enclosure of via3
    "via3.5":       90,     # met3 enclosure of via3, one direction
    "met4.1":       300,
    "met4.2":       300,
    "met4.3":       65,     # enclosure of via3
    "met4.4a":      240000,
}

RULES = {**FRONT, **CONTACT, **METAL}

# ----------------------------------------------------------------------
# Mask generation
# ----------------------------------------------------------------------

# Neither deck states these as rules. They are the sizes that Magic's GDS
# writer grows for the same layers, and the rules test reads them from there.
MASK = {
    "npc.enclosure":     100,   # npc around a poly contact
    "implant.bridge":    380,   # nsdm and psdm gaps filled below this
}


def rule(name):
    """Return a rule value in nm, or raise naming the unknown rule."""
    try:
        return RULES[name] if name in RULES else MASK[name]
    except KeyError:
        raise KeyError(f"no design rule named '{name}' in redpal.rules") from None
