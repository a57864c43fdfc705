LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("polyres", "drawing"): (66, 13),       # poly resistor body marker
    ("rpm", "drawing"): (86, 20),           # P+ poly resistor implant of res_high_po
    ("licon", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("hvi", "drawing"): (75, 20),
    ("hvntm", "drawing"): (125, 20),
    ("li", "drawing"): (67, 20),
    ("li", "label"): (67, 5),
    ("li", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "label"): (70, 5),
    ("met3", "pin"): (70, 16),
    ("via3", "drawing"): (70, 44),
    ("met4", "drawing"): (71, 20),
    ("met4", "label"): (71, 5),
    ("met4", "pin"): (71, 16),
    ("capm", "drawing"): (89, 44),          # MiM top plate of cap_mim_m3_1, over met3
}

# METAL STACK, bottom up
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": "licon", "met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3"}


def gds_number(name, purpose="drawing"):
    try:
        return LAYERS[(name, purpose)]
    except KeyError:
        raise KeyError(f"layer {name}/{purpose} is not in saktile's layer table") from None
