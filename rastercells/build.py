"""Builds every layout and netlist of the library into a build folder."""

import argparse
import pathlib
import sys

from rastercells import variants  # noqa: F401  registers every variant
from rastercells.draw import write_gds
from rastercells.registry import VARIANTS


class BuildError(ValueError):
    pass


def build(name, folder):
    drawn = VARIANTS[name]()
    if drawn.cell.name != name:
        raise BuildError(f"variant {name} drew a cell named {drawn.cell.name}")
    if drawn.netlist.name != name:
        raise BuildError(f"variant {name} wrote a subcircuit named {drawn.netlist.name}")
    gds = pathlib.Path(folder) / "gds"
    spice = pathlib.Path(folder) / "spice"
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    write_gds(drawn.cell, gds / f"{name}.gds")
    (spice / f"{name}.spice").write_text(drawn.netlist.spice())
    return drawn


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
