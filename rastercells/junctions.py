"""Writes the island junction lines of bench decks from the layouts' island tables."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "schematic"
MODEL_FILE = ROOT / "benches" / "island_junction.spice"
MODEL = "island_pw2dn"

COLUMNS = ["devices", "net", "x0_um", "y0_um", "x1_um", "y1_um", "area_um2", "perimeter_um"]
NET = re.compile(r"^[A-Za-z0-9_.\[\]]+$")
DEVICE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

HEADING = "* island junctions"
BLOCK_NOTE = "* rastercells.junctions writes these lines from the layouts' island tables."

# Rounding of the table's figures allows this much between a box and its area and perimeter.
TOLERANCE = 1e-3


class JunctionError(ValueError):
    pass


class Island(NamedTuple):
    devices: tuple
    net: str
    box: tuple
    area: float
    perimeter: float


class Instance(NamedTuple):
    name: str
    nodes: list
    cell: str


class Subcircuit(NamedTuple):
    ports: list
    instances: list


# island tables

def read_tables(folder):
    """Every island table of a folder by cell name in lower case."""
    folder = Path(folder)
    if not folder.is_dir():
        raise JunctionError(f"no island table folder at {folder}")
    return {path.stem.lower(): read_table(path) for path in sorted(folder.glob("*.csv"))}


def read_table(path):
    try:
        with Path(path).open(newline="") as file:
            rows = list(csv.reader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise JunctionError(f"cannot read the island table {path}: {error}") from None
    if not rows or rows[0] != COLUMNS:
        raise JunctionError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    if len(rows) == 1:
        raise JunctionError(f"{path} lists no island")

    islands = []
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path} line {number}"
        if len(row) != len(COLUMNS):
            raise JunctionError(f"{where} has {len(row)} fields, not {len(COLUMNS)}")
        devices = tuple(row[0].split())
        if not devices or not all(DEVICE.match(device) for device in devices):
            raise JunctionError(f"{where} names the devices {row[0]!r}")
        if not NET.match(row[1]):
            raise JunctionError(f"{where} names the net {row[1]!r}")
        values = []
        for column, text in zip(COLUMNS[2:], row[2:]):
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise JunctionError(f"{where} gives {column} as {text!r}, not a number")
            values.append(value)
        x0, y0, x1, y1, area, perimeter = values
        width, height = x1 - x0, y1 - y0
        if width <= 0 or height <= 0:
            raise JunctionError(f"{where} gives the empty box {(x0, y0, x1, y1)}")
        if abs(area - width * height) > TOLERANCE or abs(perimeter - 2 * (width + height)) > TOLERANCE:
            raise JunctionError(f"{where} gives an area of {area} um2 and a perimeter of {perimeter} um for a box of {width:g} by {height:g} um")
        islands.append(Island(devices, row[1], (x0, y0, x1, y1), area, perimeter))
    return islands


# SPICE reading

def lines(text):
    """Each statement as its first physical line's index and its words, with continuations joined."""
    found = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and found:
            found[-1][1].extend(line[1:].split())
            found[-1][2] = index
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append([index, line.split(), index])
    return found


def instance(words):
    """A subcircuit instance's name, nodes and subcircuit, its parameters left out."""
    names = [word for word in words if "=" not in word]
    if len(names) < 2:
        raise JunctionError(f"the instance line {' '.join(words)!r} names no subcircuit")
    return Instance(names[0], names[1:-1], names[-1].lower())


def top_instances(text):
    """The deck's subcircuit instances outside any subcircuit or control block, with the last line each takes."""
    found = []
    depth = 0
    control = False
    for _, words, last in lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword.startswith("x") and depth == 0 and not control:
            found.append((instance(words), last))
    return found


def read_schematics(folder):
    """Every subcircuit that the folder's SPICE files define, by name in lower case."""
    folder = Path(folder)
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise JunctionError(f"no schematic in {folder}")
    found = {}
    for path in files:
        current = None
        for _, words, _ in lines(path.read_text()):
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise JunctionError(f"{path} has a .subckt line without a name")
                current = Subcircuit([word for word in words[2:] if "=" not in word], [])
                found[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x") and current is not None:
                current.instances.append(instance(words))
    return found


# junction lines

def junction_lines(deck_text, tables, schematics):
    """The element lines of every island in the deck's cells that sits on neither supply."""
    hierarchies = {name for name, cell in schematics.items() if any(child.cell in schematics for child in cell.instances)}
    elements = []

    def port_map(cell, nodes, resolve, where):
        if cell not in schematics:
            raise JunctionError(f"no schematic gives the ports of {cell}")
        ports = [port.lower() for port in schematics[cell].ports]
        if len(ports) != len(nodes):
            raise JunctionError(f"{where} wires {len(nodes)} nodes to {cell}, which has the ports {' '.join(ports)}")
        return dict(zip(ports, (resolve(node) for node in nodes)))

    def visit(child, path, resolve):
        if child.cell in hierarchies:
            ports = port_map(child.cell, child.nodes, resolve, path)

            def inner(net):
                return ports.get(net.lower(), f"{path}.{net.lower()}")

            for grandchild in schematics[child.cell].instances:
                visit(grandchild, f"{path}.{grandchild.name.lower()}", inner)
            return
        if child.cell not in tables:
            if child.cell in schematics:
                raise JunctionError(f"there is no island table of {child.cell}, which {path} instances")
            return
        ports = port_map(child.cell, child.nodes, resolve, path)
        supplies = []
        for supply in ("vdd", "vss"):
            if supply not in ports:
                raise JunctionError(f"{child.cell} has no {supply.upper()} port")
            supplies.append(ports[supply])
        for island in tables[child.cell]:
            net = ports.get(island.net.lower(), f"{path}.{island.net.lower()}")
            if net.lower() in (supply.lower() for supply in supplies):
                continue
            name = "D" + "_".join([path.replace(".", "_"), *island.devices]).lower()
            elements.append(f"{name} {net} {supplies[0]} {MODEL} area={island.area:.2f} pj={island.perimeter:.2f}")

    for child, _ in top_instances(deck_text):
        visit(child, child.name.lower(), lambda net: net)
    return elements


def block(deck, elements, model_file):
    include = Path(os.path.relpath(model_file, Path(deck).parent)).as_posix()
    return [HEADING, BLOCK_NOTE, f".include {include}", *elements]


def rewritten(deck, tables, schematics, model_file=MODEL_FILE):
    """The deck's text with its island junction block written anew after its cell instances."""
    deck = Path(deck)
    try:
        text = deck.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise JunctionError(f"cannot read the deck {deck}: {error}") from None
    elements = junction_lines(text, tables, schematics)
    if not elements:
        raise JunctionError(f"{deck} instances no cell with an island off its supplies")
    physical = text.splitlines()

    # old block and the blank line before it
    if HEADING in physical:
        start = physical.index(HEADING)
        end = start
        while end < len(physical) and physical[end].strip():
            end += 1
        if start > 0 and not physical[start - 1].strip():
            start -= 1
        physical[start:end] = []

    # new block after the last cell instance
    cells = set(schematics) | set(tables)
    last = max(end for child, end in top_instances("\n".join(physical)) if child.cell in cells)
    new = ["", *block(deck, elements, model_file)]
    if last + 1 < len(physical) and physical[last + 1].strip():
        new.append("")
    physical[last + 1:last + 1] = new
    return "\n".join(physical) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", help="folder of island tables, for example build/islands")
    parser.add_argument("decks", nargs="+", help="bench decks to write")
    parser.add_argument("--check", action="store_true", help="write nothing, and fail when a deck's lines differ")
    parser.add_argument("--schematics", default=str(SCHEMATICS), help="folder of the cells' schematics")
    parser.add_argument("--model", default=str(MODEL_FILE), help="file of the junction model")
    args = parser.parse_args(argv)

    try:
        if not Path(args.model).is_file():
            raise JunctionError(f"no junction model at {args.model}")
        tables = read_tables(args.tables)
        schematics = read_schematics(args.schematics)
        texts = {deck: rewritten(deck, tables, schematics, args.model) for deck in args.decks}
    except JunctionError as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1

    differ = 0
    for deck, text in texts.items():
        old = Path(deck).read_text()
        if old == text:
            continue
        if not args.check:
            Path(deck).write_text(text)
            print(f"wrote the island junctions of {deck}")
        elif HEADING in old.splitlines():
            print(f"junctions: the island junction lines of {deck} differ from the tables", file=sys.stderr)
            differ += 1
        else:
            print(f"junctions: {deck} has no island junction lines", file=sys.stderr)
            differ += 1
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
