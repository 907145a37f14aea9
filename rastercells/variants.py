"""The drawn variants that make builds and that signoff judges."""

import gdstk

from rastercells import tech
from rastercells.cells.log_square import log_square
from rastercells.cells.lowpass2 import lowpass2
from rastercells.cells.root_exp import root_exp
from rastercells.draw import Drawn, label, rect
from rastercells.netlist import Subcircuit
from rastercells.primitives.dnw_ring import dnw_ring
from rastercells.primitives.guard_ring import guard_ring
from rastercells.primitives.matched_pair import matched_pair
from rastercells.primitives.mim_array import mim_array
from rastercells.primitives.mirror import mirror
from rastercells.primitives.mos import footprint, island, mos
from rastercells.registry import variant
from rastercells.sizing import mirror_sizes, sized_capacitors


# wells and rings

@variant("guard_ring_p")
def guard_ring_p():
    """A p-tap guard ring around a small nfet whose source and body are the ring's net.

    signoff's lvs judges only cells that hold a device, so the ring is signed
    off around the kind of device it guards.
    """
    name = "guard_ring_p"
    device = mos("nfet_g5v0d10v5", 2, 0.5, fingers=2, body="source", labels=False)
    # The margin keeps the device's own body tap implant clear of the ring's.
    margin = tech.IMPLANT_SPACING
    x0, y0, x1, y1 = footprint("nfet_g5v0d10v5", 2, 0.5, fingers=2, body="source")
    x0, y0, x1, y1 = x0 - margin, y0 - margin, x1 + margin, y1 + margin
    guard = guard_ring(tech.snap(x1 - x0), tech.snap(y1 - y0), kind="p", net="VSS")

    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device.cell, origin=(-x0, -y0)))
    cell.add(gdstk.Reference(guard.cell))
    cell.flatten()

    pins = {"VSS": guard.pins["VSS"]}
    for terminal in ("D", "G"):
        box = _shift(device.pin(terminal), -x0, -y0)
        label(cell, "met1", terminal, box)
        pins[terminal] = [("met1", box)]
    source = _shift(device.pin("S"), -x0, -y0)
    rect(cell, "met1", source[0], guard.pin("VSS")[1], source[0] + 0.5, source[3])
    netlist = Subcircuit(name, ["D", "G", "VSS"])
    netlist.add("M1", tech.DEVICES["nfet_g5v0d10v5"]["model"], ["D", "G", "VSS", "VSS"], W=2, L=0.5, m=2)
    return Drawn(cell, netlist, pins)


@variant("dnw_ring_islands")
def dnw_ring_islands():
    """A deep n-well ring with two islands, inside a p-tap guard ring tied to VSS.

    Each island holds a small nfet with its body tied to its source, which is
    labelled as the island's net. The drain and gate of each are strapped and
    labelled too, so that lvs sees each island through a device.
    """
    name = "dnw_ring_islands"
    device = mos("nfet_g5v0d10v5", 1, 0.5, body="source", labels=False)
    box = island("nfet_g5v0d10v5", 1, 0.5, body="source")
    width = tech.snap(box[2] - box[0])
    height = tech.snap(box[3] - box[1])
    gap = tech.NWELL_WIDTH
    islands = [(0.0, 0.0, width, height), (tech.snap(width + gap), 0.0, tech.snap(2 * width + gap), height)]
    ring = dnw_ring(tech.snap(2 * width + gap), height, islands=islands, net="VDD")
    (x0, y0), (x1, y1) = ring.cell.bounding_box()
    guard = guard_ring(tech.snap(x1 - x0), tech.snap(y1 - y0), kind="p", net="VSS")

    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(ring.cell))
    cell.add(gdstk.Reference(guard.cell, origin=(tech.snap(x0), tech.snap(y0))))
    netlist = Subcircuit(name, ["VDD", "VSS", "ISO1", "GATE1", "ISO2", "GATE2"])
    pins = dict(ring.pins)
    pins["VSS"] = [(layer_name, _shift(side, x0, y0)) for layer_name, side in guard.pins["VSS"]]
    for index, (left, bottom, _, _) in enumerate(islands, start=1):
        dx = tech.snap(left - box[0])
        dy = tech.snap(bottom - box[1])
        cell.add(gdstk.Reference(device.cell, origin=(dx, dy)))
        gate = _shift(device.pin("G"), dx, dy)
        drain = _shift(device.pin("D"), dx, dy)
        strap = rect(cell, "met1", gate[0], gate[1], drain[2], drain[3])
        source = _shift(device.pin("S"), dx, dy)
        label(cell, "met1", f"ISO{index}", source)
        label(cell, "met1", f"GATE{index}", strap)
        pins[f"ISO{index}"] = [("met1", source)]
        pins[f"GATE{index}"] = [("met1", strap)]
        netlist.add(f"M{index}", tech.DEVICES["nfet_g5v0d10v5"]["model"],
                    [f"GATE{index}", f"GATE{index}", f"ISO{index}", f"ISO{index}"], W=1, L=0.5, m=1)
    cell.flatten()
    return Drawn(cell, netlist, pins)


def _shift(box, dx, dy):
    return (tech.snap(box[0] + dx), tech.snap(box[1] + dy), tech.snap(box[2] + dx), tech.snap(box[3] + dy))


# thick-oxide MOS


@variant("nfet_g5v0d10v5_w5_l1_f4_tap")
def nfet_w5_l1_f4_tap():
    return mos("nfet_g5v0d10v5", 5, 1, fingers=4, body="tap")


@variant("pfet_g5v0d10v5_w5_l1_f2_tap")
def pfet_w5_l1_f2_tap():
    return mos("pfet_g5v0d10v5", 5, 1, fingers=2, body="tap")


@variant("nfet_g5v0d10v5_w10_l1_f6_source")
def nfet_w10_l1_f6_source():
    return mos("nfet_g5v0d10v5", 10, 1, fingers=6, body="source")


# MiM arrays

@variant("mim_array_s5_u4")
def mim_array_s5_u4():
    return mim_array(5, 4)


@variant("mim_array_lowpass2")
def mim_array_lowpass2():
    """The two capacitors of lowpass2 on one bottom plate, as the sizing gives them."""
    side, units = sized_capacitors()
    return mim_array(side, units, name="mim_array_lowpass2")


# matched pairs

@variant("matched_pair_nfet_g5v0d10v5_w10_l1_f2_u1")
def matched_pair_nfet_w10_l1_f2_u1():
    return matched_pair("nfet_g5v0d10v5", 10, 1, fingers=2, units=1)


@variant("matched_pair_pfet_g5v0d10v5_w5_l1_f1_u2_rows2")
def matched_pair_pfet_w5_l1_f1_u2_rows2():
    return matched_pair("pfet_g5v0d10v5", 5, 1, fingers=1, units=2, rows=2)


# mirrors

@variant("mirror_nfet_g5v0d10v5_w5_l1_f2_1x1")
def mirror_nfet_w5_l1_f2_1x1():
    return mirror("nfet_g5v0d10v5", 5, 1, (1, 1), fingers=2)


@variant("mirror_pfet_g5v0d10v5_w5_l2_f2_1x4")
def mirror_pfet_w5_l2_f2_1x4():
    return mirror("pfet_g5v0d10v5", 5, 2, (1, 4), fingers=2)


def sized_mirror(name, cell, group, diode=True):
    """A mirror of the sizing's devices, the reference first."""
    size = mirror_sizes(cell, group)
    return mirror(size["device"], size["w"], size["l"], size["ratios"], fingers=size["fingers"], diode=diode, name=name)


@variant("mirror_lowpass2_bias")
def mirror_lowpass2_bias():
    return sized_mirror("mirror_lowpass2_bias", "lowpass2", ("MN0", "MN1", "MN2", "MN3", "MNT1", "MNT2"))


@variant("mirror_lowpass2_level")
def mirror_lowpass2_level():
    return sized_mirror("mirror_lowpass2_level", "lowpass2", ("MP0", "MP1", "MP2"), diode=False)


@variant("mirror_lowpass2_copy")
def mirror_lowpass2_copy():
    return sized_mirror("mirror_lowpass2_copy", "lowpass2", ("MPC0", "MPC1"), diode=False)


@variant("mirror_lowpass2_sink")
def mirror_lowpass2_sink():
    return sized_mirror("mirror_lowpass2_sink", "lowpass2", ("MNC0", "MNC1"))


@variant("mirror_root_exp_output")
def mirror_root_exp_output():
    return sized_mirror("mirror_root_exp_output", "root_exp", ("MPO0", "MPO1"), diode=False)


# cells
variant("log_square")(log_square)
variant("lowpass2")(lowpass2)
variant("root_exp")(root_exp)
