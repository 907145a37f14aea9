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
    "pwell": (64, 44),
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
    "cap_mim_m3_1": {
        "model": "sky130_fd_pr__cap_mim_m3_1",
        "params": ("W", "L"),
    },
}


# front-end and contact rules
#
# Where the documentation is stricter than the kit's Magic deck (the thick-oxide
# n+ diff and p+ tap spacings to n-well, the thick-oxide poly endcap) we draw to
# the documentation. Where Magic combines two documented rules into a stricter
# one we give Magic's value and cite the rules it enforces.

# diff and tap
DIFF_WIDTH = 0.15  # Periphery Rules (difftap.1)
TAP_WIDTH = 0.15  # Periphery Rules (difftap.1)
CHANNEL_WIDTH_MIN = 0.42  # Periphery Rules (difftap.2)
DIFF_SPACING = 0.27  # Periphery Rules (difftap.3)
TAP_BUTTED_WIDTH = 0.29  # Periphery Rules (difftap.4)
NWELL_PDIFF_ENCLOSURE = 0.18  # Periphery Rules (difftap.8)
NDIFF_NWELL_SPACING = 0.34  # Periphery Rules (difftap.9)
NWELL_NTAP_ENCLOSURE = 0.18  # Periphery Rules (difftap.10)
PTAP_NWELL_SPACING = 0.13  # Periphery Rules (difftap.11)

# thick-oxide diff and tap
HV_DIFF_WIDTH = 0.29  # Periphery Rules (hvdifftap.14)
HV_DIFF_SPACING = 0.30  # Periphery Rules (hvdifftap.15a)
HV_DIFF_TAP_SPACING = 0.27  # Periphery Rules (difftap.3)
HV_NDIFF_PTAP_SPACING = 0.37  # Periphery Rules (hvdifftap.15b)
HV_TAP_BUTTED_WIDTH = 0.70  # Periphery Rules (hvdifftap.16)
HV_NWELL_PDIFF_ENCLOSURE = 0.33  # Periphery Rules (hvdifftap.17)
HV_NDIFF_NWELL_SPACING = 0.43  # Periphery Rules (hvdifftap.18)
HV_NWELL_NTAP_ENCLOSURE = 0.33  # Periphery Rules (hvdifftap.19)
HV_PTAP_NWELL_SPACING = 0.43  # Periphery Rules (hvdifftap.20)
# Magic checks any thick-oxide n+ tap or p+ diff in n-well against every p+ tap
# at the sum of the enclosure and the spacing, wherever the n-well edge lies.
HV_NWELL_DIFF_PTAP_SPACING = 0.76  # Periphery Rules (hvdifftap.17, hvdifftap.19, hvdifftap.20)
HVI_DIFF_ENCLOSURE = 0.18  # Periphery Rules (hvdifftap.22)
HVI_OUTSIDE_DIFF_SPACING = 0.18  # Periphery Rules (hvdifftap.23)

# hvi and n-well
HVI_WIDTH = 0.60  # Periphery Rules (hvi.1)
HVI_SPACING = 0.70  # Periphery Rules (hvi.2a)
HVI_NWELL_SPACING = 0.70  # Periphery Rules (hvi.5)
NWELL_WIDTH = 0.84  # Periphery Rules (nwell.1)
NWELL_SPACING = 1.27  # Periphery Rules (nwell.2a)
HV_NWELL_SPACING = 2.00  # Periphery Rules (hvnwell.8)

# poly
POLY_WIDTH = 0.15  # Periphery Rules (poly.1a)
POLY_SPACING = 0.21  # Periphery Rules (poly.2)
POLY_DIFF_SPACING = 0.075  # Periphery Rules (poly.4)
POLY_TAP_SPACING = 0.055  # Periphery Rules (poly.5)
GATE_BUTTED_TAP_SPACING = 0.30  # Periphery Rules (poly.6)
DIFF_POLY_EXTENSION = 0.25  # Periphery Rules (poly.7)
POLY_ENDCAP = 0.13  # Periphery Rules (poly.8)
HV_GATE_LENGTH_MIN = 0.50  # Periphery Rules (hvpoly.13)
HV_POLY_ENDCAP = 0.16  # Periphery Rules (hv.poly.6a)
HV_POLY_DIFF_SPACING = 0.30  # Periphery Rules (hv.poly.2)
HV_POLY_NWELL_SPACING = 0.55  # Periphery Rules (hv.poly.3)
HV_NWELL_POLY_ENCLOSURE = 0.30  # Periphery Rules (hv.poly.4)

# implants
IMPLANT_WIDTH = 0.38  # Periphery Rules (n/ psd.1)
IMPLANT_SPACING = 0.38  # Periphery Rules (n/ psd.2)
IMPLANT_DIFF_ENCLOSURE = 0.125  # Periphery Rules (n/ psd.5a)
IMPLANT_TAP_ENCLOSURE = 0.125  # Periphery Rules (n/ psd.5b)
IMPLANT_OPPOSITE_SPACING = 0.13  # Periphery Rules (n/ psd.7)
NSDM_AREA = 0.265  # Periphery Rules (n/ psd.10a)
PSDM_AREA = 0.255  # Periphery Rules (n/ psd.10b)

# licon and npc
LICON_SIZE = 0.17  # Periphery Rules (licon.1)
LICON_SPACING = 0.17  # Periphery Rules (licon.2)
DIFF_LICON_ENCLOSURE = 0.04  # Periphery Rules (licon.5a)
TAP_LICON_BUTTED_SPACING = 0.06  # Periphery Rules (licon.5b)
DIFF_LICON_ENCLOSURE_ADJACENT = 0.06  # Periphery Rules (licon.5c)
TAP_LICON_ENCLOSURE = 0.12  # Periphery Rules (licon.7)
POLY_LICON_ENCLOSURE = 0.05  # Periphery Rules (licon.8)
POLY_LICON_ENCLOSURE_ADJACENT = 0.08  # Periphery Rules (licon.8a)
POLY_LICON_PSDM_SPACING = 0.11  # Periphery Rules (licon.9)
LICON_GATE_SPACING = 0.055  # Periphery Rules (licon.11)
NPC_DIFF_LICON_SPACING = 0.09  # Periphery Rules (licon.13)
POLY_LICON_DIFF_SPACING = 0.19  # Periphery Rules (licon.14)
NPC_POLY_LICON_ENCLOSURE = 0.10  # Periphery Rules (licon.15)
# Magic adds the p+ implant enclosure of diff to the poly contact spacing.
POLY_LICON_PDIFF_SPACING = 0.235  # Periphery Rules (licon.9, n/ psd.5a)
NPC_WIDTH = 0.27  # Periphery Rules (npc.1)
NPC_SPACING = 0.27  # Periphery Rules (npc.2)
NPC_GATE_SPACING = 0.09  # Periphery Rules (npc.4)

# li
LI_WIDTH = 0.17  # Periphery Rules (li.1)
LI_SPACING = 0.17  # Periphery Rules (li.3)
LI_LICON_ENCLOSURE = 0.08  # Periphery Rules (li.5)
LI_AREA = 0.0561  # Periphery Rules (li.6)

# mcon and met1
MCON_SIZE = 0.17  # Periphery Rules (ct.1)
MCON_SPACING = 0.19  # Periphery Rules (ct.2)
LI_MCON_ENCLOSURE = 0.0  # Periphery Rules (ct.4)
MET1_WIDTH = 0.14  # Periphery Rules (m1.1)
MET1_SPACING = 0.14  # Periphery Rules (m1.2)
MET1_WIDE_SPACING = 0.28  # Periphery Rules (m1.3b)
MET1_MCON_ENCLOSURE = 0.03  # Periphery Rules (m1.4)
MET1_MCON_ENCLOSURE_ADJACENT = 0.06  # Periphery Rules (m1.5)
MET1_AREA = 0.083  # Periphery Rules (m1.6)

# via and met2
VIA_SIZE = 0.15  # Periphery Rules (via.1a)
VIA_SPACING = 0.17  # Periphery Rules (via.2)
MET1_VIA_ENCLOSURE = 0.055  # Periphery Rules (via.4a)
MET1_VIA_ENCLOSURE_ADJACENT = 0.085  # Periphery Rules (via.5a)
MET2_WIDTH = 0.14  # Periphery Rules (m2.1)
MET2_SPACING = 0.14  # Periphery Rules (m2.2)
MET2_WIDE_SPACING = 0.28  # Periphery Rules (m2.3b)
MET2_VIA_ENCLOSURE = 0.055  # Periphery Rules (m2.4)
MET2_VIA_ENCLOSURE_ADJACENT = 0.085  # Periphery Rules (m2.5)
MET2_AREA = 0.0676  # Periphery Rules (m2.6)

# latch-up
# The Periphery Rules page gives no tap distance. Magic measures this one from
# the centre of the tap contacts, not from the tap's edge.
LATCHUP_TAP_DISTANCE = 15.0  # Magic technology rules (LU.2, LU.3)

# wells and rings
DNWELL_WIDTH = 3.00  # Periphery Rules (dnwell.2)
NWELL_DNWELL_ENCLOSURE = 0.40  # Periphery Rules (nwell.5)
# Magic wants n-well over the band from this far inside the deep n-well edge to
# the enclosure above outside it, so the value also sets the n-well ring's width.
DNWELL_NWELL_HOLE_ENCLOSURE = 1.03  # Periphery Rules (nwell.6)

# MiM capacitor, met3, via3 and met4
#
# Magic reads each via3 0.06 um larger on every side and states its via3 and capm
# rules 0.06 um smaller to match, so its checks agree with these values, which are
# those of the drawn via3.
CAPM_WIDTH = 1.0  # Periphery Rules (capm.1)
CAPM_SPACING = 0.84  # Periphery Rules (capm.2a)
MET3_CAPM_ENCLOSURE = 0.14  # Periphery Rules (capm.3)
CAPM_VIA3_ENCLOSURE = 0.14  # Periphery Rules (capm.4)
CAPM_VIA3_SPACING = 0.14  # Periphery Rules (capm.5)
MET3_WIDTH = 0.30  # Periphery Rules (m3.1)
MET3_SPACING = 0.30  # Periphery Rules (m3.2)
MET3_WIDE_SPACING = 0.40  # Periphery Rules (m3.3d)
VIA3_SIZE = 0.20  # Periphery Rules (via3.1)
VIA3_SPACING = 0.20  # Periphery Rules (via3.2)
MET3_VIA3_ENCLOSURE = 0.06  # Periphery Rules (via3.4)
MET3_VIA3_ENCLOSURE_ADJACENT = 0.09  # Periphery Rules (via3.5)
MET4_WIDTH = 0.30  # Periphery Rules (m4.1)
MET4_SPACING = 0.30  # Periphery Rules (m4.2)
MET4_VIA3_ENCLOSURE = 0.065  # Periphery Rules (m4.3)
# Magic holds met3 that is not a bottom plate off capm by the bottom plate
# spacing plus the plate's enclosure of capm.
MET3_CAPM_SPACING = 1.34  # Periphery Rules (capm.2b, capm.3)

# via2
VIA2_SIZE = 0.20  # Periphery Rules (via2.1a)
VIA2_SPACING = 0.20  # Periphery Rules (via2.2)
MET2_VIA2_ENCLOSURE_ADJACENT = 0.085  # Periphery Rules (via2.4a)

# The kit's models of cap_mim_m3_1 state no range of W and L. We keep to the range
# that the kit's Magic device generator draws.
MIM_SIDE_MIN = 2.0  # Magic device generator (sky130_fd_pr__cap_mim_m3_1)
MIM_SIDE_MAX = 30.0  # Magic device generator (sky130_fd_pr__cap_mim_m3_1)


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
