"""The drawn variants that make builds and that signoff judges."""

import gdstk

from rastercells import tech
from rastercells.build import variant  # noqa: F401
from rastercells.draw import Drawn, cuts, label, rect
from rastercells.netlist import Subcircuit
from rastercells.primitives.dnw_ring import dnw_ring
from rastercells.primitives.guard_ring import guard_ring


# wells and rings

@variant("guard_ring_p")
def guard_ring_p():
    return guard_ring(6.0, 4.0, kind="p", net="VSS", name="guard_ring_p")


@variant("dnw_ring_islands")
def dnw_ring_islands():
    """A deep n-well ring with two islands, inside a p-tap guard ring tied to VSS.

    The first island sits in a corner of the interior and the second, at the
    smallest size, keeps only the n-well width from it. Each holds a p-tap
    labelled as its own net.
    """
    name = "dnw_ring_islands"
    islands = [(0.0, 0.0, 2.5, 2.5), (3.34, 0.0, 5.34, 2.0)]
    ring = dnw_ring(6.0, 3.0, islands=islands, net="VDD")
    (x0, y0), (x1, y1) = ring.cell.bounding_box()
    guard = guard_ring(tech.snap(x1 - x0), tech.snap(y1 - y0), kind="p", net="VSS")

    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(ring.cell))
    cell.add(gdstk.Reference(guard.cell, origin=(tech.snap(x0), tech.snap(y0))))
    cell.flatten()

    pins = dict(ring.pins)
    pins["VSS"] = [(layer_name, _shift(box, x0, y0)) for layer_name, box in guard.pins["VSS"]]
    ports = ["VDD", "VSS"]
    for index, box in enumerate(islands, start=1):
        net = f"ISO{index}"
        pins[net] = [("met1", _island_tap(cell, box, net))]
        ports.append(net)
    return Drawn(cell, Subcircuit(name, ports), pins)


def _island_tap(cell, island, net):
    """Draw a contacted thick-oxide p-tap in the middle of an island and label it."""
    size = tech.snap(tech.LICON_SIZE + 2 * tech.TAP_LICON_ENCLOSURE)
    x = tech.snap((island[0] + island[2] - size) / 2)
    y = tech.snap((island[1] + island[3] - size) / 2)
    tap = rect(cell, "tap", x, y, x + size, y + size)
    grow = tech.IMPLANT_TAP_ENCLOSURE
    rect(cell, "psdm", tap[0] - grow, tap[1] - grow, tap[2] + grow, tap[3] + grow)
    rect(cell, "li", *tap)
    metal = rect(cell, "met1", *tap)
    cuts(cell, "licon", tap, tech.LICON_SIZE, tech.LICON_SPACING, tech.TAP_LICON_ENCLOSURE)
    cuts(cell, "mcon", tap, tech.MCON_SIZE, tech.MCON_SPACING, tech.MET1_MCON_ENCLOSURE_ADJACENT)
    label(cell, "met1", net, metal)
    return metal


def _shift(box, dx, dy):
    return (tech.snap(box[0] + dx), tech.snap(box[1] + dy), tech.snap(box[2] + dx), tech.snap(box[3] + dy))


# thick-oxide MOS
from rastercells.primitives.mos import mos  # noqa: E402


@variant("nfet_g5v0d10v5_w5_l1_f4_tap")
def nfet_w5_l1_f4_tap():
    return mos("nfet_g5v0d10v5", 5, 1, fingers=4, body="tap")


@variant("pfet_g5v0d10v5_w5_l1_f2_tap")
def pfet_w5_l1_f2_tap():
    return mos("pfet_g5v0d10v5", 5, 1, fingers=2, body="tap")


@variant("nfet_g5v0d10v5_w10_l1_f6_source")
def nfet_w10_l1_f6_source():
    return mos("nfet_g5v0d10v5", 10, 1, fingers=6, body="source")
