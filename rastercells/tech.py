"""SKY130 layers, devices and the design rules that the generators use.

Rule values come from the SkyWater SKY130 PDK documentation. A rule is cited by
the title of its page and the section or rule name in brackets, for example
"Periphery Rules (difftap.2)". Every value is in um and is given once here.
"""

KIT = "sky130"
GRID = 0.005

# layers
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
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
    "capm": (89, 44),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# devices
DEVICES = {
    "nfet_g5v0d10v5": {
        "model": "sky130_fd_pr__nfet_g5v0d10v5",
        "polarity": "n",
        "params": ("W", "L"),
    },
    "pfet_g5v0d10v5": {
        "model": "sky130_fd_pr__pfet_g5v0d10v5",
        "polarity": "p",
        "params": ("W", "L"),
    },
}


class TechError(ValueError):
    pass


def check_kit(kit):
    if kit != KIT:
        raise TechError(f"kit {kit!r} is not supported, rastercells draws for {KIT!r} only")


def device(name, kit=KIT):
    check_kit(kit)
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise TechError(f"device {name!r} is not in the {KIT} device table ({known})")
    return DEVICES[name]


def layer(name):
    if name not in LAYERS:
        raise TechError(f"layer {name!r} is not in the {KIT} layer table")
    return LAYERS[name]


def snap(value):
    return round(round(value / GRID) * GRID, 6)
