"""Layout helpers shared by the tests: write a drawn cell and read its layers back."""

import re

import klayout.db as kdb

from rastercells import tech
from rastercells.draw import write_gds


def um(value):
    return int(round(value * 1000))


def schematic_devices(path):
    """Every subcircuit instance of a hand-written schematic as its nets, model and parameters."""
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(re.match(r"(\w+)=(\S+)", word).groups() for word in words if "=" in word)
        names = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:]] = (names[:-1], names[-1], {key: float(value) for key, value in params.items()})
    return devices


def kit_params(w, l, count):
    """A kit device's parameters in the schematics, with mult beside m where it has several fingers."""
    params = {"W": w, "L": l, "m": count}
    if count > 1:
        params["mult"] = count
    return params


def subcircuit_ports(path):
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    return header.split()[2:]


def port_labels(layout):
    """The texts on every metal label layer of the top cell."""
    names = set()
    for purpose in ("met1_label", "met2_label", "met3_label", "met4_label"):
        index = layout.find_layer(*tech.layer(purpose))
        if index is not None:
            names |= {text.string for text in kdb.Texts(layout.top_cell().begin_shapes_rec(index)).each()}
    return names


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def written(drawn, folder):
    path = folder / f"{drawn.cell.name}.gds"
    write_gds(drawn.cell, path)
    return read(path)


def region(layout, name, merged=True):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    shapes = kdb.Region(layout.top_cell().begin_shapes_rec(index))
    return shapes.merged() if merged else shapes


def island_holds(layout, drawn, box):
    """Whether a keep-out box holds every shape of a drawn nfet and its well spacings."""
    keep_out = kdb.Region(kdb.Box(*(um(value) for value in box)))
    grown = [
        region(layout, "diff").sized(um(tech.HV_NDIFF_NWELL_SPACING)),
        region(layout, "tap").sized(um(tech.HV_PTAP_NWELL_SPACING)),
        region(layout, "poly").sized(um(tech.HV_POLY_NWELL_SPACING)),
    ]
    (x0, y0), (x1, y1) = drawn.cell.bounding_box()
    grown.append(kdb.Region(kdb.Box(um(x0), um(y0), um(x1), um(y1))))
    return all((shapes - keep_out).is_empty() for shapes in grown)


class TraceError(ValueError):
    pass


class Nets:
    """The nets of a written layout traced through its metals and cuts, with the labels on them.

    Each metal's merged polygons are pieces. A cut joins every piece of its
    lower and upper metal that it overlaps by some area, and a net is a set of
    joined pieces. cuts maps a cut layer's name, or a region of cut shapes, to
    its lower and upper metal, and labels maps a label layer to its metal.
    """

    def __init__(self, layout, metals, cuts, labels):
        self.layout = layout
        self.pieces = []
        for metal in metals:
            for polygon in _present(layout, metal).merged().each():
                self.pieces.append((metal, polygon.bbox(), kdb.Region(polygon)))
        self.parent = list(range(len(self.pieces)))

        # join pieces through the cuts
        for cut, (lower, upper) in cuts.items():
            shapes = cut if isinstance(cut, kdb.Region) else _present(layout, cut)
            for polygon in shapes.each():
                box = polygon.bbox()
                probe = kdb.Region(polygon)
                touched = [
                    index for index, (metal, bounds, piece) in enumerate(self.pieces)
                    if metal in (lower, upper) and bounds.overlaps(box) and not (piece & probe).is_empty()
                ]
                for index in touched[1:]:
                    self._union(touched[0], index)

        # name nets by their labels
        self.names = {}
        for label_layer, metal in labels.items():
            index = layout.find_layer(*tech.layer(label_layer))
            if index is None:
                raise TraceError(f"the layout has no {label_layer} layer")
            for text in kdb.Texts(layout.top_cell().begin_shapes_rec(index)).each():
                root = self._root_at(metal, text.position())
                if root is None:
                    raise TraceError(f"label {text.string} at {text.position()} lies on no {metal}")
                self.names.setdefault(root, set()).add(text.string)

    def net(self, metal, point):
        """The labels of the net whose metal holds a point given in um, as a frozenset."""
        dbu = self.layout.dbu
        root = self._root_at(metal, kdb.Point(round(point[0] / dbu), round(point[1] / dbu)))
        if root is None:
            raise TraceError(f"no {metal} holds the point {point}")
        return frozenset(self.names.get(root, ()))

    def shorts(self):
        """The sets of labels that share a net."""
        return [names for names in self.names.values() if len(names) > 1]

    def _root_at(self, metal, point):
        for index, (layer, bounds, piece) in enumerate(self.pieces):
            if layer == metal and bounds.contains(point) and any(polygon.inside(point) for polygon in piece.each()):
                return self._find(index)
        return None

    def _find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def _union(self, first, second):
        self.parent[self._find(first)] = self._find(second)


def _present(layout, name):
    if layout.find_layer(*tech.layer(name)) is None:
        raise TraceError(f"the layout has no {name} layer")
    return region(layout, name, merged=False)


def metal_nets(layout):
    """The nets of met1 and met2 joined by vias, named by the met1 labels."""
    return Nets(layout, ["met1", "met2"], {"via": ("met1", "met2")}, {"met1_label": "met1"})


def unit_nets(nets, array):
    """Each unit of a mirror or pair array as x, y, slot and the nets of its drain, gate and source."""
    pins = [array.unit.drawn.pin(terminal) for terminal in ("D", "G", "S")]
    found = []
    for x, y, slot in array.units:
        names = [nets.net("met1", ((box[0] + box[2]) / 2 + x, (box[1] + box[3]) / 2 + y)) for box in pins]
        found.append((x, y, slot, *names))
    return found


def wiring_misses(drawn, array, nets):
    """Units whose traced drain, gate or source is not their netlist instance's, and dummies off S."""
    misses = []
    for x, y, slot, drain, gate, source in unit_nets(nets, array):
        if slot is None:
            wanted = ({"S"}, {"S"}, {"S"})
        else:
            _, _, terminals, _ = drawn.netlist.instances[slot]
            wanted = ({terminals[0]}, {terminals[1]}, {terminals[2]})
        if (drain, gate, source) != wanted:
            misses.append((x, y, slot, drain, gate, source))
    return misses


def fingers_by_net(drawn, array, nets):
    """Fingers drawn on each traced drain and gate, and the netlist's m for each."""
    drawn_fingers = {}
    for _, _, slot, drain, gate, _ in unit_nets(nets, array):
        if slot is not None:
            drawn_fingers[(drain, gate)] = drawn_fingers.get((drain, gate), 0) + array.placement.fingers
    wanted = {(frozenset([nodes[0]]), frozenset([nodes[1]])): params["m"] for _, _, nodes, params in drawn.netlist.instances}
    return drawn_fingers, wanted


# isolated p-wells

def isolated_pwells(layout):
    """Each isolated p-well of a written layout, deep n-well that no n-well covers, as its box, area and perimeter in um."""
    dbu = layout.dbu
    found = []
    for polygon in (region(layout, "dnwell") - region(layout, "nwell")).merged().each():
        box = polygon.bbox()
        corners = tuple(round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
        found.append((corners, round(polygon.area() * dbu * dbu, 6), round(polygon.perimeter() * dbu, 6)))
    return sorted(found)


def replace_layer(layout, name, shapes):
    """Flatten the top cell and put a region in place of one layer's shapes."""
    top = layout.top_cell()
    top.flatten(True)
    index = layout.layer(*tech.layer(name))
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)
