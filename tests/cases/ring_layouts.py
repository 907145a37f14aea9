"""Small layouts for the ring check, a cell in closed rings and copies of it with one damage each."""

import pathlib
import sys
from dataclasses import dataclass

import gdstk

from rastercells import tech
from rastercells.draw import rect, write_gds
from rastercells.primitives.dnw_ring import dnw_ring
from rastercells.primitives.guard_ring import guard_ring
from rastercells.primitives.mos import footprint, island, mos

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
SIZE = {"w": 1, "l": 0.5, "body": "source"}

# Room inside the guard ring right of the deep n-well ring, for what sits outside it.
ROOM = 4.0
CAP = 1.0

# Cuts fall this far along a side, off its middle and off the contact pitch.
ALONG = 0.37

RING_LAYERS = ("tap", "psdm", "licon", "li", "mcon", "met1")


@dataclass
class Ringed:
    """A cell in its rings, with the boxes that the cases damage or place against.

    guard holds the guard ring's tap sides in the order bottom, right, top and
    left, and ntap the deep n-well ring's n-tap sides in the same order.
    """

    cell: gdstk.Cell
    guard: list
    hole: tuple
    interior: tuple
    ntap: list
    room: tuple


@dataclass
class Case:
    path: pathlib.Path
    place: tuple = None


def ringed(name, guarded=True, devices=True):
    """An nfet in an isolated p-well and a pfet in the n-well, in a deep n-well ring and a guard ring."""
    cell = gdstk.Cell(name)
    nfet_island = island(NFET, **SIZE)
    pfet_box = footprint(PFET, **SIZE)
    island_width, island_height = size(nfet_island)
    pfet_width, pfet_height = size(pfet_box)
    pfet_left = tech.snap(island_width + tech.NWELL_WIDTH)
    interior = (0.0, 0.0, tech.snap(pfet_left + pfet_width), max(island_height, pfet_height))
    islands = [(0.0, 0.0, island_width, island_height)]

    if devices:
        nfet = mos(NFET, **SIZE, labels=False)
        pfet = mos(PFET, **SIZE, labels=False)
        cell.add(gdstk.Reference(nfet.cell, origin=(-nfet_island[0], -nfet_island[1])))
        cell.add(gdstk.Reference(pfet.cell, origin=(tech.snap(pfet_left - pfet_box[0]), -pfet_box[1])))
    ring = dnw_ring(interior[2], interior[3], islands=islands)
    cell.add(gdstk.Reference(ring.cell))
    (x0, y0), (x1, y1) = ring.cell.bounding_box()
    x0, y0, x1, y1 = (tech.snap(value) for value in (x0, y0, x1, y1))
    ntap = [side for _, side in ring.pins["VDD"]]

    guard_sides = []
    hole = None
    if guarded:
        guard = guard_ring(tech.snap(x1 - x0 + ROOM), tech.snap(y1 - y0), kind="p")
        cell.add(gdstk.Reference(guard.cell, origin=(x0, y0)))
        guard_sides = [shift(side, x0, y0) for _, side in guard.pins["VSS"]]
        bottom, right, top, left = guard_sides
        hole = (left[2], bottom[3], right[0], top[1])
    cell.flatten()
    return Ringed(cell, guard_sides, hole, interior, ntap, (x1, y0, tech.snap(x1 + ROOM), y1))


# damage

def cut(cell, layer_name, box):
    """Remove a box from every polygon on a layer."""
    clip(cell, layer_name, box, "not")


def keep(cell, layer_name, box):
    """Keep only the part of a layer that lies in a box."""
    clip(cell, layer_name, box, "and")


def clip(cell, layer_name, box, operation):
    layer, datatype = tech.layer(layer_name)
    hit = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    cell.remove(*hit)
    window = gdstk.rectangle(box[:2], box[2:])
    cell.add(*gdstk.boolean(hit, window, operation, layer=layer, datatype=datatype))


def drop(cell, layer_names, box):
    """Remove the polygons on the layers that lie wholly in a box, and return their boxes."""
    wanted = {tech.layer(name) for name in layer_names}
    hit = [
        polygon for polygon in cell.polygons
        if (polygon.layer, polygon.datatype) in wanted and within(bounds(polygon), box)
    ]
    cell.remove(*hit)
    return [bounds(polygon) for polygon in hit]


def gap(cell, side, horizontal):
    """Cut the tap of a guard ring side across, one grid wide, and return the cut."""
    x0, y0, x1, y1 = side
    if horizontal:
        x = tech.snap(x0 + ALONG * (x1 - x0))
        box = (x, y0, tech.snap(x + tech.GRID), y1)
    else:
        y = tech.snap(y0 + ALONG * (y1 - y0))
        box = (x0, y, x1, tech.snap(y + tech.GRID))
    cut(cell, "tap", box)
    return box


def capacitor(cell, box):
    rect(cell, "met3", *box)
    rect(cell, "capm", *box)
    return box


# cases

def closed(name):
    return ringed(name).cell, None


def gap_case(index):
    def make(name):
        rings = ringed(name)
        return rings.cell, gap(rings.cell, rings.guard[index], index % 2 == 0)

    return make


def side_missing(name):
    rings = ringed(name)
    left = rings.guard[3]
    reach = tech.IMPLANT_TAP_ENCLOSURE
    drop(rings.cell, RING_LAYERS, (left[0] - reach, left[1], left[2] + reach, left[3]))
    return rings.cell, left


def gap_with_closed_ring_inside(name):
    rings = ringed(name)
    place = gap(rings.cell, rings.guard[3], False)
    small = guard_ring(1.0, 1.0, kind="p")
    (x0, y0), (x1, y1) = small.cell.bounding_box()
    room = rings.room
    x = tech.snap((room[0] + room[2] - (x1 - x0)) / 2 - x0)
    y = tech.snap((room[1] + room[3] - (y1 - y0)) / 2 - y0)
    rings.cell.add(gdstk.Reference(small.cell, origin=(x, y)))
    rings.cell.flatten()
    return rings.cell, place


def cap_inside(name):
    rings = ringed(name)
    edge = rings.hole[2]
    middle = (rings.hole[1] + rings.hole[3]) / 2
    capacitor(rings.cell, box(edge - CAP, middle - CAP / 2, edge, middle + CAP / 2))
    return rings.cell, None


def cap_over_ring(name):
    rings = ringed(name)
    edge = tech.snap(rings.hole[2] + tech.GRID)
    middle = (rings.hole[1] + rings.hole[3]) / 2
    placed = capacitor(rings.cell, box(edge - CAP, middle - CAP / 2, edge, middle + CAP / 2))
    return rings.cell, (rings.hole[2], placed[1], edge, placed[3])


def cap_outside(name):
    rings = ringed(name)
    edge = tech.snap(rings.guard[1][2] + tech.GRID)
    middle = (rings.hole[1] + rings.hole[3]) / 2
    return rings.cell, capacitor(rings.cell, box(edge, middle - CAP / 2, edge + CAP, middle + CAP / 2))


def pfet_outside(name):
    rings = ringed(name)
    pfet_box = footprint(PFET, **SIZE)
    x = tech.snap(rings.guard[1][2] + tech.HV_PTAP_NWELL_SPACING - pfet_box[0])
    y = tech.snap(rings.hole[1] - pfet_box[1])
    rings.cell.add(gdstk.Reference(mos(PFET, **SIZE, labels=False).cell, origin=(x, y)))
    rings.cell.flatten()
    return rings.cell, shift(pfet_box, x, y)


def nfet_outside_deep_nwell(name):
    rings = ringed(name)
    nfet_box = footprint(NFET, **SIZE)
    width, height = size(nfet_box)
    room = rings.room
    x = tech.snap((room[0] + room[2] - width) / 2 - nfet_box[0])
    y = tech.snap((room[1] + room[3] - height) / 2 - nfet_box[1])
    rings.cell.add(gdstk.Reference(mos(NFET, **SIZE, labels=False).cell, origin=(x, y)))
    rings.cell.flatten()
    return rings.cell, shift(nfet_box, x, y)


def no_nwell_ring(name):
    rings = ringed(name)
    keep(rings.cell, "nwell", rings.interior)
    return rings.cell, None


def nwell_cut(name):
    rings = ringed(name)
    reach = tech.snap(tech.DNWELL_NWELL_HOLE_ENCLOSURE + tech.NWELL_DNWELL_ENCLOSURE)
    y = tech.snap(rings.interior[3] * ALONG)
    place = (tech.snap(rings.interior[0] - reach), y, rings.interior[0], tech.snap(y + tech.GRID))
    cut(rings.cell, "nwell", place)
    return rings.cell, place


def contacts_removed(name):
    rings = ringed(name)
    for side in rings.guard:
        drop(rings.cell, ["licon"], side)
    return rings.cell, None


def contacts_missing(count):
    def make(name):
        rings = ringed(name)
        bottom = rings.guard[0]
        licons = sorted(bounds(polygon) for polygon in rings.cell.polygons
                        if (polygon.layer, polygon.datatype) == tech.layer("licon") and within(bounds(polygon), bottom))
        first = len(licons) // 2
        gone = licons[first:first + count]
        for licon in gone:
            drop(rings.cell, ["licon"], licon)
        return rings.cell, (gone[0][0], gone[0][1], gone[-1][2], gone[-1][3])

    return make


def ntap_uncontacted(name):
    rings = ringed(name)
    for side in rings.ntap:
        drop(rings.cell, ["licon"], side)
    return rings.cell, None


def second_deep_nwell_outside(name):
    rings = ringed(name)
    other = dnw_ring(1.0, 1.0)
    (x0, _), _ = other.cell.bounding_box()
    x = tech.snap(rings.guard[1][2] + tech.HV_PTAP_NWELL_SPACING - x0)
    rings.cell.add(gdstk.Reference(other.cell, origin=(x, rings.hole[1])))
    rings.cell.flatten()
    return rings.cell, None


def no_guard_ring(name):
    return ringed(name, guarded=False).cell, None


def no_devices(name):
    return ringed(name, devices=False).cell, None


def no_deep_nwell(name):
    device = mos(PFET, **SIZE, labels=False)
    x0, y0, x1, y1 = footprint(PFET, **SIZE)
    guard = guard_ring(tech.snap(x1 - x0), tech.snap(y1 - y0), kind="p")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device.cell, origin=(-x0, -y0)))
    cell.add(gdstk.Reference(guard.cell))
    cell.flatten()
    return cell, None


CASES = {
    "closed": closed,
    "gap_bottom": gap_case(0),
    "gap_right": gap_case(1),
    "gap_top": gap_case(2),
    "gap_left": gap_case(3),
    "side_missing": side_missing,
    "gap_with_closed_ring_inside": gap_with_closed_ring_inside,
    "cap_inside": cap_inside,
    "cap_over_ring": cap_over_ring,
    "cap_outside": cap_outside,
    "pfet_outside": pfet_outside,
    "nfet_outside_deep_nwell": nfet_outside_deep_nwell,
    "no_nwell_ring": no_nwell_ring,
    "nwell_cut": nwell_cut,
    "contacts_removed": contacts_removed,
    "one_contact_missing": contacts_missing(1),
    "two_contacts_missing": contacts_missing(2),
    "ntap_uncontacted": ntap_uncontacted,
    "second_deep_nwell_outside": second_deep_nwell_outside,
    "no_guard_ring": no_guard_ring,
    "no_devices": no_devices,
    "no_deep_nwell": no_deep_nwell,
}


def write(folder, names=None):
    """Write the cases as GDS files named after their cells, and return them by name."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name in names or CASES:
        cell, place = CASES[name](name)
        path = folder / f"{name}.gds"
        write_gds(cell, path)
        written[name] = Case(path, place)
    return written


# geometry

def size(box):
    return tech.snap(box[2] - box[0]), tech.snap(box[3] - box[1])


def box(x0, y0, x1, y1):
    return (tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def shift(box, dx, dy):
    return (tech.snap(box[0] + dx), tech.snap(box[1] + dy), tech.snap(box[2] + dx), tech.snap(box[3] + dy))


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def within(inner, outer):
    return (inner[0] >= outer[0] - 1e-9 and inner[1] >= outer[1] - 1e-9
            and inner[2] <= outer[2] + 1e-9 and inner[3] <= outer[3] + 1e-9)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: python {sys.argv[0]} FOLDER")
    for case in write(sys.argv[1]).values():
        print(f"wrote {case.path}")
