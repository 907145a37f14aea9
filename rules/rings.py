"""The ring check, which holds each analog cell in a closed p-tap guard ring and a deep n-well ring.

Extraction cannot see substrate coupling from the digital logic next door, so we
check the rings that keep it out.
"""

import argparse
import pathlib
import sys
import tomllib
from dataclasses import dataclass, field

import klayout.db as kdb

# Take the package from the tree this file sits in, not from the one that the
# virtual environment's editable install names, so that a patched copy of the
# tree checks with its own layer table.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from rastercells import tech  # noqa: E402

GDS_HEADER = b"\x00\x06\x00\x02"
LAYER_NAMES = ("dnwell", "nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "capm", "nsdm", "psdm")
SHOWN_PLACES = 3
UNLAID = "not laid out, so not checked"


class RingError(Exception):
    pass


@dataclass
class Verdict:
    """The verdict on one cell, or with no name on a file that holds no cell to name."""

    name: str
    failures: list = field(default_factory=list)
    note: str = None

    @property
    def passed(self):
        return not self.failures

    def line(self):
        text = "; ".join(self.failures) if self.failures else self.note or "pass"
        return text if self.name is None else f"{self.name}: {text}"


def check_gds(path, cell=None):
    """Check the single top cell of a GDS file.

    With cell given, the top cell must carry that name, and a file that cannot
    be read is reported under it.
    """
    path = pathlib.Path(path)
    try:
        layout, top = read(path)
    except RingError as error:
        return Verdict(cell, [str(error)])
    if cell is not None and top.name != cell:
        return Verdict(cell, [f"{path} holds the top cell {top.name}, not {cell}"])
    try:
        failures = Rings(layout, top).failures()
    except Exception as error:
        failures = [f"the check could not run on {path}: {type(error).__name__}: {error}"]
    return Verdict(top.name, failures)


def check_config(config, root=None):
    """Check every cell that a sign-off configuration lists under [library]."""
    try:
        pairs = configured(config, root)
    except RingError as error:
        return [Verdict(None, [str(error)])]
    return [check_gds(path, cell) if path else Verdict(cell, note=UNLAID) for cell, path in pairs]


def configured(config, root=None):
    """The (cell, GDS path) pairs of a configuration, with paths taken from root.

    A [[cell]] entry outside the library's cells with an empty layout is a
    block not laid out yet, as signoff takes it, and comes without a path. A
    library cell must keep a layout.
    """
    config = pathlib.Path(config)
    root = pathlib.Path.cwd() if root is None else pathlib.Path(root)
    if not config.is_file():
        raise RingError(f"{config} is missing")
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RingError(f"{config} cannot be read: {error}") from error
    library = data.get("library")
    if not isinstance(library, dict):
        raise RingError(f"{config} has no [library] section")
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise RingError(f"{config} gives no list of cell names in [library] cells")
    pattern = library.get("layout")
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise RingError(f"{config} gives no layout pattern with {{cell}} in [library] layout")
    layouts = {cell: pattern for cell in cells}

    # cells of their own
    entries = data.get("cell", [])
    if not isinstance(entries, list):
        raise RingError(f"{config} has a [cell] table where a [[cell]] list belongs")
    for index, entry in enumerate(entries):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise RingError(f"{config} has a [[cell]] entry {index + 1} without a name")
        layout = entry.get("layout", layouts.get(name, pattern))
        if layout == "" and name not in cells:
            layouts[name] = None
            continue
        if not isinstance(layout, str) or not layout:
            raise RingError(f"{config} gives {name} no layout, so its rings cannot be checked")
        layouts[name] = layout
    return [(cell, layout and root / layout.replace("{cell}", cell)) for cell, layout in layouts.items()]


def read(path):
    """Read a GDS file and return its layout and its single top cell."""
    if not path.exists():
        raise RingError(f"{path} is missing")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RingError(f"{path} cannot be read: {error}") from error
    if not head:
        raise RingError(f"{path} is empty")
    # KLayout guesses the format and would take some text files for another one.
    if head != GDS_HEADER:
        raise RingError(f"{path} is not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if not tops:
        raise RingError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RingError(f"{path} holds {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


class Rings:
    """The ring checks on one flattened cell."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.layers = {}
        for name in LAYER_NAMES:
            index = layout.find_layer(*tech.LAYERS[name])
            shapes = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
            self.layers[name] = shapes.merged()

    def failures(self):
        layers = self.layers
        devices = ((layers["poly"] & layers["diff"]) + layers["capm"]).merged()
        if devices.is_empty():
            return ["no MOS gate or MiM cap found, so there is nothing for the rings to hold"]
        guard = Guard(self.ptap())
        outside = guard.sort(devices)
        well_found = []
        wells = self.deep_nwell_rings(devices, well_found)
        wells_outside = kdb.Region() if wells is None else guard.sort(wells)

        # guard ring
        found = [f"guard ring open, {self.gaps(polygon, guard.ptap)}" for polygon in guard.open]
        if not outside.is_empty():
            if guard.present():
                found.append(f"device outside the guard ring at {self.places(outside - guard.holes)}")
            elif guard.ptap.is_empty():
                found.append(
                    f"no guard ring round the devices at {self.places(outside)}, the cell has no p+ tap out of n-well"
                )
            else:
                found.append(f"no guard ring round the devices at {self.places(outside)}")
        for ring in guard.closed:
            if any(within(device, holes(ring)) for device in devices.each()):
                self.contacts(ring, found)

        # deep n-well rings
        # In a cell without any ring, the line on the devices stands for the
        # deep n-wells as well.
        found += well_found
        if not wells_outside.is_empty() and guard.present():
            places = self.places(wells_outside - guard.holes)
            found.append(f"deep n-well ring outside the guard ring's hole at {places}")
        return found

    # guard ring

    def ptap(self):
        layers = self.layers
        ptap = (layers["tap"] & layers["psdm"]) - layers["nwell"]
        # KLayout joins polygons that touch only at a corner, which would close a
        # ring round a hole that no tap surrounds, so we keep them apart.
        ptap.min_coherence = True
        return ptap.merged()

    def contacts(self, ring, found):
        # A stretch of the ring counts as contacted where tap, li and met1 overlap
        # within one cut pitch of a licon and of an mcon on the ring. That part
        # must close on its own, so li and met1 run all round and no stretch goes
        # without cuts for more than two pitches.
        layers = self.layers
        band = kdb.Region(ring)
        hole = holes(ring)
        licons = (layers["licon"] & band).sized(self.units(tech.LICON_SIZE + tech.LICON_SPACING))
        mcons = (layers["mcon"] & band).sized(self.units(tech.MCON_SIZE + tech.MCON_SPACING))
        contacted = (band & layers["li"] & layers["met1"] & licons & mcons).merged()
        closed = kdb.Region()
        for polygon in contacted.each():
            closed += holes(polygon)
        if not (hole - closed).is_empty():
            found.append(f"guard ring not contacted all round, bare at {self.places(band - contacted)}")

    def gaps(self, ring, ptap):
        """Where an open ring's bounding frame lacks p+ tap, as text."""
        frame = kdb.Region(ring.bbox())
        frame -= frame.sized(-self.units(tech.TAP_WIDTH))
        missing = frame - ptap
        if missing.is_empty():
            box = ring.bbox()
            return f"the p+ tap from {self.point(box.p1)} to {self.point(box.p2)} um has no hole"
        return self.places(missing, "gap at")

    # deep n-well rings

    def deep_nwell_rings(self, devices, found):
        """Check each deep n-well and return the deep n-wells with their n-well rings."""
        layers = self.layers
        nwell = layers["nwell"]
        if layers["dnwell"].is_empty():
            found.append(f"no deep n-well under the devices at {self.places(devices)}")
            return None
        grid = self.units(tech.GRID)
        wells = kdb.Region()
        for polygon in layers["dnwell"].each():
            deep = kdb.Region(polygon)
            edge = deep.sized(grid) - deep.sized(-grid)
            bare = edge - nwell
            if (edge & nwell).is_empty():
                found.append(f"deep n-well without its n-well ring, edge bare at {self.places(bare)}")
            elif not bare.is_empty():
                found.append(f"n-well ring open, deep n-well edge bare at {self.places(bare)}")
            well = nwell.interacting(edge)
            wells += deep + well
            self.ntaps(deep, well, found)

        # A gate out of n-well counts as an nfet unless its diff is p+, so that
        # one that lost its n+ implant is still held to the ring.
        nfets = (layers["poly"] & layers["diff"]) - layers["psdm"] - nwell
        outside = nfets - layers["dnwell"]
        if not outside.is_empty():
            found.append(f"nfet outside the deep n-well ring at {self.places(outside)}")
        return wells.merged()

    def ntaps(self, deep, well, found):
        # The ring is the band that must be n-well round a deep n-well, so that
        # the body taps of pfets inside do not count. An n-tap there counts as
        # contacted when a licon on it sits under li, and that li carries an
        # mcon under met1.
        layers = self.layers
        outer = deep.sized(self.units(tech.NWELL_DNWELL_ENCLOSURE))
        band = outer - deep.sized(-self.units(tech.DNWELL_NWELL_HOLE_ENCLOSURE))
        ntap = layers["tap"] & layers["nsdm"] & well & band
        if ntap.is_empty():
            found.append(f"no n-tap in the n-well ring at {self.places(band)}")
            return
        licons = layers["licon"] & ntap & layers["li"]
        li = layers["li"].interacting(licons)
        if (layers["mcon"] & li & layers["met1"]).is_empty():
            found.append(f"no contacted n-tap in the n-well ring, n-tap bare at {self.places(ntap)}")

    # places

    def units(self, value):
        return int(round(value / self.dbu))

    def point(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def places(self, region, prefix=""):
        """Name a point inside each piece of a region, the largest pieces first."""
        pieces = sorted(
            region.merged().each(),
            key=lambda polygon: (-polygon.area(), polygon.bbox().left, polygon.bbox().bottom),
        )
        lead = f"{prefix} " if prefix else ""
        text = ", ".join(f"{lead}{self.point(inside(polygon))} um" for polygon in pieces[:SHOWN_PLACES])
        if len(pieces) > SHOWN_PLACES:
            text += f" and {len(pieces) - SHOWN_PLACES} more"
        return text


class Guard:
    """The p+ tap of a cell, as closed rings and as pieces without a hole."""

    def __init__(self, ptap):
        self.ptap = ptap
        self.closed = [polygon for polygon in ptap.each() if polygon.holes()]
        self.pieces = [polygon for polygon in ptap.each() if not polygon.holes()]
        self.holes = kdb.Region()
        for polygon in self.closed:
            self.holes += holes(polygon)
        self.holes.merge()
        self.open = []

    def sort(self, region):
        """Return the pieces of a region that lie in no ring's hole.

        A piece of p+ tap without a hole whose bounding box holds such a piece
        is taken for an open ring and kept in open, and the pieces it holds are
        left out of the return.
        """
        outside = kdb.Region()
        for polygon in region.each():
            if within(polygon, self.holes):
                continue
            spans = [piece for piece in self.pieces if polygon.bbox().inside(piece.bbox())]
            self.open += [piece for piece in spans if piece not in self.open]
            if not spans:
                outside.insert(polygon)
        return outside

    def present(self):
        return bool(self.closed or self.open)


def within(polygon, area):
    return (kdb.Region(polygon) - area).is_empty()


def holes(polygon):
    region = kdb.Region()
    for index in range(polygon.holes()):
        region.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return region.merged()


def inside(polygon):
    """A point inside a polygon, the mean of the corners of its largest convex part."""
    part = max(polygon.decompose_convex(), key=lambda piece: piece.area())
    corners = list(part.each_point())
    return kdb.Point(
        round(sum(corner.x for corner in corners) / len(corners)),
        round(sum(corner.y for corner in corners) / len(corners)),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check each cell's p-tap guard ring and deep n-well ring.")
    parser.add_argument("gds", nargs="*", help="GDS files, each with one top cell")
    parser.add_argument("--config", help="a sign-off configuration whose [library] cells are checked")
    args = parser.parse_args(argv)
    if not args.gds and not args.config:
        parser.error("give GDS files or --config")

    verdicts = [check_gds(path) for path in args.gds]
    if args.config:
        verdicts += check_config(args.config)
    for verdict in verdicts:
        print(verdict.line())
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
