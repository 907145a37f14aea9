"""Builds every layout and netlist of the library into a build folder, with the island tables of the cells that draw isolated p-wells."""

import argparse
import csv
import pathlib
import re
import sys

from rastercells import tech, variants  # noqa: F401  registers every variant
from rastercells.cells import log_square, lowpass2, root_exp
from rastercells.draw import write_gds
from rastercells.junctions import COLUMNS
from rastercells.registry import VARIANTS

# the island list that each cell generator draws
CELL_ISLANDS = {
    "log_square": log_square.islands,
    "lowpass2": lowpass2.islands,
    "root_exp": root_exp.islands,
}

RING_ISLAND = re.compile(r"^island\d+$")


class BuildError(ValueError):
    pass


def build(name, folder):
    drawn = VARIANTS[name]()
    if drawn.cell.name != name:
        raise BuildError(f"variant {name} drew a cell named {drawn.cell.name}")
    if drawn.netlist.name != name:
        raise BuildError(f"variant {name} wrote a subcircuit named {drawn.netlist.name}")
    rows = islands(name, drawn)
    gds = pathlib.Path(folder) / "gds"
    spice = pathlib.Path(folder) / "spice"
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    write_gds(drawn.cell, gds / f"{name}.gds")
    (spice / f"{name}.spice").write_text(drawn.netlist.spice())

    # A cell that no longer draws islands must not leave its old table behind.
    table = pathlib.Path(folder) / "islands" / f"{name}.csv"
    if rows:
        write_table(rows, table)
    elif table.exists():
        table.unlink()
    return drawn


# island tables

def islands(name, drawn):
    """Each isolated p-well of a variant as its devices, net and box in um."""
    if name in CELL_ISLANDS:
        return [_normalise(name, entry) for entry in CELL_ISLANDS[name]()]
    return _ring_islands(name, drawn)


def _normalise(name, entry):
    """One entry of a cell's islands(), whether an Island of one device or a table of several."""
    if isinstance(entry, dict):
        try:
            devices, net, box = tuple(entry["devices"]), entry["net"], entry["box"]
        except KeyError as error:
            raise BuildError(f"an island of {name} has no {error}") from None
    elif hasattr(entry, "device") and hasattr(entry, "net") and hasattr(entry, "box"):
        devices, net, box = (entry.device,), entry.net, entry.box
    else:
        raise BuildError(f"an island of {name} is {entry!r}, neither an Island nor a table of devices, net and box")
    if not devices or not all(isinstance(device, str) and device for device in devices):
        raise BuildError(f"an island of {name} names no device: {entry!r}")
    if not isinstance(net, str) or not net:
        raise BuildError(f"the island of {' '.join(devices)} in {name} names no net")
    if len(box) != 4 or box[2] <= box[0] or box[3] <= box[1]:
        raise BuildError(f"the island of {' '.join(devices)} in {name} has the box {box!r}")
    return devices, net, tuple(tech.snap(value) for value in box)


def _ring_islands(name, drawn):
    """The islands that a variant passes on from its deep n-well ring's pins.

    Such a variant gives no island list of its own, so each island takes the
    port that lies in it and is the body of a device as its net.
    """
    bodies = {}
    for instance, _, nets, _ in drawn.netlist.instances:
        bodies.setdefault(nets[-1], []).append(instance)
    found = []
    for pin in sorted((pin for pin in drawn.pins if RING_ISLAND.match(pin)), key=lambda pin: int(pin[len("island"):])):
        box = drawn.pin(pin, "pwell")
        nets = sorted({
            port for port in drawn.netlist.ports if port in bodies
            for _, port_box in drawn.pins.get(port, []) if _inside(port_box, box)
        })
        if len(nets) != 1:
            raise BuildError(f"{pin} of {name} holds the body ports {nets}, not one")
        found.append((tuple(bodies[nets[0]]), nets[0], tuple(tech.snap(value) for value in box)))
    return found


def _inside(box, outer):
    return box[0] >= outer[0] - 1e-9 and box[1] >= outer[1] - 1e-9 and box[2] <= outer[2] + 1e-9 and box[3] <= outer[3] + 1e-9


def write_table(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(COLUMNS)
        for devices, net, (x0, y0, x1, y1) in rows:
            width, height = x1 - x0, y1 - y0
            writer.writerow([
                " ".join(devices), net, *(f"{value:.3f}" for value in (x0, y0, x1, y1)),
                f"{width * height:.6f}", f"{2 * (width + height):.6f}",
            ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build folder, for example build")
    parser.add_argument("names", nargs="*", help="variants to build (default: all)")
    args = parser.parse_args(argv)

    names = args.names or sorted(VARIANTS)
    if not names:
        print("no variant is registered", file=sys.stderr)
        return 2
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        print(f"unknown variant {', '.join(unknown)}", file=sys.stderr)
        return 2

    # A whole build keeps no table of a variant that is gone.
    if not args.names:
        for table in (pathlib.Path(args.folder) / "islands").glob("*.csv"):
            if table.stem not in VARIANTS:
                table.unlink()

    for name in names:
        try:
            build(name, args.folder)
        except BuildError as error:
            print(error, file=sys.stderr)
            return 1
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
