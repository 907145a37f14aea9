import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from rastercells import build, characterise, junctions
from rastercells.cells.wiring import Island

from decks import BENCHES, CASES, resolve_includes, schematics, simulate
from layouts import isolated_pwells, read, region, replace_layer, um
from spice import diode_model, junction_capacitance, statements

ROOT = Path(__file__).resolve().parent.parent
JUNCTION_CASES = CASES / "junctions"
MODEL_FILE = BENCHES / "island_junction.spice"
DETECTOR = ("log_square", "lowpass2", "root_exp", "rms_detector")
ELEMENT = re.compile(r"^(D\S+) (\S+) (\S+) island_pw2dn area=(\S+) pj=(\S+)$", re.M)

# The log node sits near 0.48 V at tt with 10 nA in, so its island is about
# 2.9 V below VDD.
ISLAND_VOLTS = 0.4
DNW_VOLTS = 3.3

# islands of the detector's cells off the supplies, by instance, device and net
DETECTOR_ISLANDS = [
    ("x1", "mi1", "x1.mid"),
    ("x1", "mr1", "x1.rmid"),
    ("x2", "mu", "x2.s2"),
    ("x2", "ml2", "x2.s2"),
    ("x2", "mc", "x2.s2"),
    ("x2", "ma", "x2.s1"),
    ("x2", "ml1", "x2.s1"),
    ("x3", "mq1", "x3.mid"),
]


def generate(*args):
    return subprocess.run(
        [sys.executable, "-m", "rastercells.junctions", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def detector_decks():
    """The decks that the Makefile's junctions target writes."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    match = re.search(r"^DETECTOR_DECKS := (.+)$", text, re.M)
    assert match, "the Makefile has no DETECTOR_DECKS"
    return match[1].split()


def elements(text):
    return [(name, anode, cathode, float(area), float(perimeter)) for name, anode, cathode, area, perimeter in ELEMENT.findall(text)]


def block_lines(text):
    lines = text.splitlines()
    start = lines.index(junctions.HEADING)
    end = start
    while end < len(lines) and lines[end].strip():
        end += 1
    return lines[start:end]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "rastercells.build", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture
def deck_copy(tmp_path):
    """A copy of the dc deck beside a copy of the junction model, so that its include line stays the same."""
    shutil.copy(MODEL_FILE, tmp_path / MODEL_FILE.name)
    deck = tmp_path / "dc_transfer.sp"
    shutil.copy(BENCHES / "dc_transfer.sp", deck)
    return deck


def check_copy(built, deck):
    return generate(built / "islands", deck, "--check", "--model", deck.parent / MODEL_FILE.name)


# committed decks

def test_detector_decks_are_listed():
    """Every deck that holds the detector, or its three cells together, is a detector bench."""
    found = set()
    for deck in sorted((ROOT / "benches").rglob("*.sp")):
        cells = {line.split()[-1].lower() for line in statements(deck) if line.lower().startswith("x")}
        if "rms_detector" in cells or {"log_square", "lowpass2", "root_exp"} <= cells:
            found.add(str(deck.relative_to(ROOT)))

    assert found >= {f"benches/{name}.sp" for name in ("dc_transfer", "exponent", "sine", "ripple", "square")}
    assert set(detector_decks()) == found


def test_committed_decks_pass_the_check(built):
    result = generate(built / "islands", *detector_decks(), "--check")

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


@pytest.mark.parametrize("deck, prefix", [("sine.sp", "xdut."), ("dc_transfer.sp", ""), ("exponent.sp", ""), ("ripple.sp", ""), ("square.sp", "")])
def test_detector_deck_holds_one_element_for_each_island(built, deck, prefix):
    tables = junctions.read_tables(built / "islands")
    cells = {"x1": "log_square", "x2": "lowpass2", "x3": "root_exp"}
    wanted = []
    for instance, device, net in DETECTOR_ISLANDS:
        island = next(island for island in tables[cells[instance]] if island.devices == (device.upper(),))
        name = f"D{prefix.replace('.', '_')}{instance}_{device}"
        wanted.append((name, f"{prefix}{net}", "vdd", round(island.area, 2), round(island.perimeter, 2)))

    text = (BENCHES / deck).read_text()
    assert elements(text) == wanted
    assert block_lines(text)[2] == ".include island_junction.spice"


def test_deck_copy_passes_the_check(built, deck_copy):
    result = check_copy(built, deck_copy)

    assert result.returncode == 0, result.stderr


# Each edit is a deliberate test bug in a copy of the dc deck.
@pytest.mark.parametrize("old, new", [
    ("Dx2_ma x2.s1 vdd island_pw2dn area=32.87 ", "Dx2_ma x2.s1 vdd island_pw2dn area=32.88 "),
    ("Dx3_mq1 x3.mid vdd island_pw2dn area=110.27 pj=57.79\n", ""),
    ("Dx3_mq1 x3.mid", "Dx3_mq2 x3.mid vdd island_pw2dn area=110.27 pj=57.79\nDx3_mq1 x3.mid"),
], ids=["area changed", "element removed", "element added"])
def test_deck_copy_with_an_edited_element_fails(built, deck_copy, old, new):
    text = deck_copy.read_text()
    assert old in text
    deck_copy.write_text(text.replace(old, new, 1))
    result = check_copy(built, deck_copy)

    assert result.returncode == 1
    assert f"the island junction lines of {deck_copy} differ from the tables" in result.stderr


def test_deck_copy_without_its_block_fails(built, deck_copy):
    text = deck_copy.read_text()
    deck_copy.write_text(text.replace("\n".join(block_lines(text)) + "\n\n", ""))
    result = check_copy(built, deck_copy)

    assert junctions.HEADING not in deck_copy.read_text()
    assert result.returncode == 1
    assert f"{deck_copy} has no island junction lines" in result.stderr


def test_check_rewrites_nothing(built, deck_copy):
    text = deck_copy.read_text().replace("area=32.87", "area=32.88")
    deck_copy.write_text(text)
    check_copy(built, deck_copy)

    assert deck_copy.read_text() == text


def test_writing_restores_an_edited_deck_and_keeps_it(built, deck_copy):
    original = deck_copy.read_text()
    deck_copy.write_text(original.replace("\n".join(block_lines(original)) + "\n\n", ""))
    model = deck_copy.parent / MODEL_FILE.name
    for _ in range(2):
        result = generate(built / "islands", deck_copy, "--model", model)
        assert result.returncode == 0, result.stderr
        assert deck_copy.read_text() == original


def test_deck_in_a_subfolder_includes_the_model_from_its_parent(built, tmp_path):
    shutil.copy(MODEL_FILE, tmp_path / MODEL_FILE.name)
    (tmp_path / "long").mkdir()
    deck = tmp_path / "long" / "dc_transfer.sp"
    shutil.copy(BENCHES / "dc_transfer.sp", deck)
    result = generate(built / "islands", deck, "--model", tmp_path / MODEL_FILE.name)

    assert result.returncode == 0, result.stderr
    assert block_lines(deck.read_text())[2] == ".include ../island_junction.spice"


def test_relative_include_resolves_from_the_deck_folder():
    body = resolve_includes(".include island_junction.spice\n.include /abs/model.spice\n", BENCHES / "long")

    assert body.splitlines() == [f".include {(BENCHES / 'long' / 'island_junction.spice').resolve()}", ".include /abs/model.spice"]


# generator cases

def case_lines(tmp_path, deck, tables=JUNCTION_CASES / "tables"):
    copy = tmp_path / deck
    shutil.copy(JUNCTION_CASES / deck, copy)
    result = generate(tables, copy)
    assert result.returncode == 0, result.stderr
    return block_lines(copy.read_text())[3:]


def test_island_on_a_port_takes_the_parent_net(tmp_path):
    assert case_lines(tmp_path, "direct.sp") == [
        "Dx1_mi1 in vddio island_pw2dn area=50.00 pj=30.00",
        "Dx1_mr2 x1.rmid vddio island_pw2dn area=50.00 pj=30.00",
        "Dx1_mb1 ref vddio island_pw2dn area=12.00 pj=14.00",
    ]


def test_island_on_a_port_follows_the_hierarchy(tmp_path):
    assert case_lines(tmp_path, "hierarchy.sp") == [
        "Dxdut_x1_mi1 in vdd island_pw2dn area=50.00 pj=30.00",
        "Dxdut_x1_mr2 xdut.x1.rmid vdd island_pw2dn area=50.00 pj=30.00",
        "Dxdut_x1_mb1 xdut.ref vdd island_pw2dn area=12.00 pj=14.00",
        "Dxdut_x2_mu xdut.x2.s2 vdd island_pw2dn area=31.50 pj=25.00",
        "Dxdut_x3_mq1 out vdd island_pw2dn area=90.00 pj=49.00",
    ]


@pytest.mark.parametrize("deck, name", [
    ("direct.sp", "Dx1_mi2"),
    ("direct.sp", "Dx1_mr1"),
    ("direct.sp", "Dx1_mb2"),
    ("hierarchy.sp", "Dxdut_x1_mb2"),
    ("hierarchy.sp", "Dxdut_x2_mn0_mn1"),
    ("hierarchy.sp", "Dxdut_x3_mq2"),
], ids=["on VSS", "on VDD", "on a port wired to VSS", "on a port tied to VSS in the hierarchy", "mirror on VSS", "stack on VSS"])
def test_island_on_a_supply_gets_no_element(tmp_path, deck, name):
    assert not [line for line in case_lines(tmp_path, deck) if line.split()[0].lower() == name.lower()]


def test_deck_without_a_cell_with_islands_fails(tmp_path):
    copy = tmp_path / "no_cell.sp"
    shutil.copy(JUNCTION_CASES / "no_cell.sp", copy)
    result = generate(JUNCTION_CASES / "tables", copy)

    assert result.returncode == 1
    assert "instances no cell with an island off its supplies" in result.stderr
    assert copy.read_text() == (JUNCTION_CASES / "no_cell.sp").read_text()


def test_missing_table_folder_fails(tmp_path):
    result = generate(tmp_path / "none", BENCHES / "dc_transfer.sp", "--check")

    assert result.returncode == 1
    assert "no island table folder" in result.stderr


def test_missing_table_fails(tmp_path):
    tables = tmp_path / "tables"
    shutil.copytree(JUNCTION_CASES / "tables", tables)
    (tables / "lowpass2.csv").unlink()
    copy = tmp_path / "hierarchy.sp"
    shutil.copy(JUNCTION_CASES / "hierarchy.sp", copy)
    result = generate(tables, copy)

    assert result.returncode == 1
    assert "there is no island table of lowpass2" in result.stderr


def test_missing_model_fails(tmp_path):
    result = generate(JUNCTION_CASES / "tables", JUNCTION_CASES / "direct.sp", "--check", "--model", tmp_path / "none.spice")

    assert result.returncode == 1
    assert "no junction model" in result.stderr


def test_instance_with_too_few_nodes_fails(tmp_path):
    copy = tmp_path / "direct.sp"
    copy.write_text((JUNCTION_CASES / "direct.sp").read_text().replace("x1 in ref vss vddio vss log_square", "x1 in ref vss vddio log_square"))
    result = generate(JUNCTION_CASES / "tables", copy, "--check")

    assert result.returncode == 1
    assert "x1 wires 4 nodes to log_square, which has the ports in ref ibias vdd vss" in result.stderr


def test_cell_without_a_schematic_fails(built):
    result = generate(built / "islands", JUNCTION_CASES / "ring.sp", "--check")

    assert result.returncode == 1
    assert "no schematic gives the ports of dnw_ring_islands" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("devices,net,", "device,net,", "does not start with the columns"),
    ("MI1,IN,0.000,0.000,10.000,5.000,50.000000,30.000000\n", "MI1,IN,0.000,0.000,10.000,5.000,50.000000\n", "has 7 fields, not 8"),
    ("MI1,IN,0.000,0.000,10.000,", "MI1,IN,0.000,0.000,10.0x0,", "gives x1_um as '10.0x0', not a number"),
    ("MI1,IN,0.000,0.000,10.000,", "MI1,IN,0.000,0.000,nan,", "gives x1_um as 'nan', not a number"),
    ("MI1,IN,0.000,0.000,10.000,5.000,50.000000,", "MI1,IN,0.000,0.000,10.000,5.000,50.002000,", "gives an area of 50.002 um2"),
    ("MI1,IN,0.000,0.000,10.000,5.000,50.000000,30.000000", "MI1,IN,0.000,0.000,10.000,5.000,50.000000,30.002000", "and a perimeter of 30.002 um"),
    ("MI1,IN,0.000,0.000,10.000,5.000,", "MI1,IN,10.000,0.000,0.000,5.000,", "gives the empty box"),
    ("MI1,IN,", ",IN,", "names the devices ''"),
    ("MI1,IN,", "MI1,,", "names the net ''"),
], ids=["header", "short row", "garbled number", "nan", "area past rounding", "perimeter past rounding", "empty box", "no device", "no net"])
def test_garbled_table_fails(tmp_path, old, new, message):
    tables = tmp_path / "tables"
    shutil.copytree(JUNCTION_CASES / "tables", tables)
    text = (tables / "log_square.csv").read_text()
    assert old in text
    (tables / "log_square.csv").write_text(text.replace(old, new))
    result = generate(tables, JUNCTION_CASES / "direct.sp", "--check")

    assert result.returncode == 1
    assert message in result.stderr


def test_area_within_rounding_passes(tmp_path):
    tables = tmp_path / "tables"
    shutil.copytree(JUNCTION_CASES / "tables", tables)
    text = (tables / "log_square.csv").read_text()
    (tables / "log_square.csv").write_text(text.replace("10.000,5.000,50.000000,30.000000", "10.000,5.000,50.000900,29.999100"))

    assert junctions.read_table(tables / "log_square.csv")[0].area == 50.0009


@pytest.mark.parametrize("text", ["", "devices,net,x0_um,y0_um,x1_um,y1_um,area_um2,perimeter_um\n"], ids=["empty file", "header only"])
def test_table_without_islands_fails(tmp_path, text):
    tables = tmp_path / "tables"
    shutil.copytree(JUNCTION_CASES / "tables", tables)
    (tables / "log_square.csv").write_text(text)
    result = generate(tables, JUNCTION_CASES / "direct.sp", "--check")

    assert result.returncode == 1
    assert "log_square.csv" in result.stderr


# island tables of the build

def test_build_removes_the_table_of_a_cell_without_islands(tmp_path):
    (tmp_path / "islands").mkdir()
    (tmp_path / "islands" / "guard_ring_p.csv").write_text("stale\n")
    build.build("guard_ring_p", tmp_path)

    assert not (tmp_path / "islands" / "guard_ring_p.csv").exists()


def test_whole_build_removes_the_table_of_a_variant_that_is_gone(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "VARIANTS", {"guard_ring_p": build.VARIANTS["guard_ring_p"]})
    (tmp_path / "islands").mkdir()
    (tmp_path / "islands" / "gone.csv").write_text("stale\n")

    assert build.main([str(tmp_path)]) == 0
    assert not (tmp_path / "islands" / "gone.csv").exists()


def test_build_takes_islands_of_either_form():
    rows = [
        build._normalise("cell", Island("MA", "S1", (0, 0, 2, 3))),
        build._normalise("cell", {"devices": ("MN0", "MN1"), "net": "VSS", "box": (0, 0, 4, 1)}),
    ]

    assert rows == [(("MA",), "S1", (0.0, 0.0, 2.0, 3.0)), (("MN0", "MN1"), "VSS", (0.0, 0.0, 4.0, 1.0))]


@pytest.mark.parametrize("entry, message", [
    ({"devices": ("MA",), "box": (0, 0, 2, 3)}, "has no 'net'"),
    ({"devices": (), "net": "S1", "box": (0, 0, 2, 3)}, "names no device"),
    (Island("MA", "", (0, 0, 2, 3)), "names no net"),
    (Island("MA", "S1", (0, 0, 0, 3)), "has the box"),
    ((0, 0, 2, 3), "neither an Island nor a table"),
], ids=["no net", "no device", "empty net", "empty box", "bare box"])
def test_build_refuses_a_garbled_island(entry, message):
    with pytest.raises(build.BuildError, match=message):
        build._normalise("cell", entry)


def test_ring_islands_take_the_body_port_inside_each():
    drawn = build.VARIANTS["dnw_ring_islands"]()

    assert [(devices, net) for devices, net, _ in build.islands("dnw_ring_islands", drawn)] == [(("M1",), "ISO1"), (("M2",), "ISO2")]


def test_ring_island_with_two_body_ports_fails():
    drawn = build.VARIANTS["dnw_ring_islands"]()
    # deliberate test bug: a second device has its body on GATE1, whose strap lies in the first island
    drawn.netlist.add("M3", "sky130_fd_pr__nfet_g5v0d10v5", ["ISO1", "ISO1", "GATE1", "GATE1"], W=1, L=0.5, m=1)

    with pytest.raises(build.BuildError, match=r"island1 of dnw_ring_islands holds the body ports \['GATE1', 'ISO1'\], not one"):
        build.islands("dnw_ring_islands", drawn)


# tables against the GDS

def well_misses(gds, table):
    """The isolated p-wells that the GDS draws and the table does not list, and those the table lists and the GDS does not draw."""
    drawn = isolated_pwells(read(gds))
    listed = sorted((tuple(round(value, 3) for value in island.box), island.area, island.perimeter) for island in junctions.read_table(table))

    def held(well, others):
        return any(well[0] == other[0] and abs(well[1] - other[1]) < 1e-4 and abs(well[2] - other[2]) < 1e-4 for other in others)

    return [("drawn", well) for well in drawn if not held(well, listed)] + [("listed", well) for well in listed if not held(well, drawn)]


def test_every_cell_that_draws_isolated_wells_has_a_table(built):
    drawing = {path.stem for path in (built / "gds").glob("*.gds") if isolated_pwells(read(path))}
    tabled = {path.stem for path in (built / "islands").glob("*.csv")}

    assert {"log_square", "lowpass2", "root_exp"} <= drawing
    assert drawing == tabled


def test_tables_match_the_gds(built):
    tables = sorted((built / "islands").glob("*.csv"))
    assert tables

    for table in tables:
        assert well_misses(built / "gds" / f"{table.stem}.gds", table) == [], table.stem


def edited_wells(built, tmp_path, edit):
    """A copy of log_square's GDS whose n-well the edit changes."""
    layout = read(built / "gds" / "log_square.gds")
    wells = region(layout, "dnwell") - region(layout, "nwell")
    mid = next(island.box for island in junctions.read_table(built / "islands" / "log_square.csv") if island.devices == ("MI1",))
    replace_layer(layout, "nwell", edit(region(layout, "nwell"), kdb.Box(*(um(value) for value in mid))))
    path = tmp_path / "log_square.gds"
    layout.write(str(path))
    assert (region(read(path), "dnwell") - region(read(path), "nwell")) != wells
    return path


# Both edits are deliberate test bugs in a copy of the GDS. One moves MI1's
# island right by one grid step, and the other fills it with n-well.
@pytest.mark.parametrize("edit", [
    lambda nwell, box: (nwell + kdb.Region(box)) - kdb.Region(box.moved(um(0.005), 0)),
    lambda nwell, box: nwell + kdb.Region(box),
], ids=["island moved", "island missing"])
def test_gds_with_an_edited_island_fails(built, tmp_path, edit):
    misses = well_misses(edited_wells(built, tmp_path, edit), built / "islands" / "log_square.csv")

    assert ("listed", ((0.0, 6.125, 24.37, 10.65), 110.27425, 57.79)) in misses


def test_table_with_a_row_missing_fails(built, tmp_path):
    table = tmp_path / "log_square.csv"
    lines = (built / "islands" / "log_square.csv").read_text().splitlines(keepends=True)
    row = next(line for line in lines if line.startswith("MR1,"))
    table.write_text("".join(line for line in lines if line != row))
    misses = well_misses(built / "gds" / "log_square.gds", table)

    assert [kind for kind, _ in misses] == ["drawn"]


def test_missing_gds_fails(built, tmp_path):
    with pytest.raises(RuntimeError):
        well_misses(tmp_path / "log_square.gds", built / "islands" / "log_square.csv")


# capacitance of one island

def committed_element(name):
    line = next(line for line in (BENCHES / "dc_transfer.sp").read_text().splitlines() if line.startswith(f"{name} "))
    words = line.split()
    sizes = dict(word.split("=") for word in words[4:])
    return words, float(sizes["area"]), float(sizes["pj"])


def island_capacitance(tmp_path, process, temp, element="Dx1_mi1", edit=None):
    """The capacitance in fF of one committed element and of the kit's pw2dn of the same size, from one ac run, and the run's log."""
    words, area, perimeter = committed_element(element)
    line = " ".join([words[0], "own", "dnw", *words[3:]])
    if edit:
        line = edit(line)
    deck = (CASES / "island_capacitance.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace("MODEL_FILE", str(MODEL_FILE)).replace("ELEMENT", line)
    body = body.replace("AREA", f"{area:g}").replace("PERIMETER", f"{perimeter:g}")
    kit = characterise.kit(characterise.library(), characterise.Corner(process, process, float(temp), "typ", "typ"))
    path = tmp_path / f"capacitance_{process}_{temp}.sp"
    path.write_text(f"{title}\n{kit}\n.temp {temp}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    figures = dict(re.findall(r"^(own_ff|kit_ff) = ([-+0-9.eE]+)$", log, re.M))
    assert set(figures) == {"own_ff", "kit_ff"}, log[-2000:]
    return {name: float(value) for name, value in figures.items()}, log


def hand_capacitance(element="Dx1_mi1"):
    _, area, perimeter = committed_element(element)
    return junction_capacitance(diode_model("tt"), ISLAND_VOLTS - DNW_VOLTS, area, perimeter)


def test_island_capacitance_matches_a_hand_calculation(tmp_path):
    figures, _ = island_capacitance(tmp_path, "tt", 27)
    print(f"Dx1_mi1 at tt 27 C: {hand_capacitance():.2f} fF by hand, {figures['own_ff']:.2f} fF simulated")

    assert figures["own_ff"] == pytest.approx(hand_capacitance(), rel=0.10)


# Each edit is a deliberate test bug in the element's line.
@pytest.mark.parametrize("old, new", [
    ("area=110.27 pj=57.79", "area=220.54 pj=115.58"),
    ("area=110.27", "area=110.27p"),
    ("pj=57.79", "pj=0"),
], ids=["twice the island", "area with a unit prefix", "perimeter dropped"])
def test_unit_mistake_misses_the_hand_calculation(tmp_path, old, new):
    figures, _ = island_capacitance(tmp_path, "tt", 27, edit=lambda line: line.replace(old, new))

    assert figures["own_ff"] != pytest.approx(hand_capacitance(), rel=0.10)


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_model_capacitance_follows_the_kit(tmp_path, process, temp):
    figures, _ = island_capacitance(tmp_path, process, temp)
    print(f"Dx1_mi1 at {process} {temp} C: {figures['own_ff']:.2f} fF, kit {figures['kit_ff']:.2f} fF")

    assert figures["own_ff"] == pytest.approx(figures["kit_ff"], rel=0.03)


def test_corners_move_the_capacitance(tmp_path):
    slow, _ = island_capacitance(tmp_path, "ss", 27)
    fast, _ = island_capacitance(tmp_path, "ff", 27)

    assert slow["own_ff"] > 1.1 * fast["own_ff"]


def test_model_draws_no_warning(tmp_path):
    _, log = island_capacitance(tmp_path, "tt", 27)
    warnings = [line for line in log.splitlines() if "warning" in line.lower() and "xkit" not in line.lower()]

    assert "unrecognized" not in log
    assert warnings == []


# log stack operating point

# The input is held at 10 nA, so that the operating point and the transient
# see the same bias.
LOG_STACK = """.control
set num_threads=1
op
print v(xdut.x1.mid) v(in)
{transient}.endc
.end
"""
TRANSIENT = """tran 0.1u 200u
linearize v(xdut.x1.mid) v(in)
wrdata {path} v(xdut.x1.mid) v(in)
"""


def log_stack(tmp_path, corner, junction, transient=True):
    """The log node and input at the operating point and along a 200 us transient of the sine deck at 10 nA DC."""
    folder = tmp_path / f"{corner}_{junction}"
    folder.mkdir()
    wave = folder / "wave.txt"

    def edit(body):
        head = body.split(".control")[0]
        head, count = re.subn(r"^Bin feed in I = .*$", "Bin feed in I = {irms}", head, flags=re.M)
        assert count == 1
        if junction == "none":
            head = head.replace("\n".join(block_lines(head)) + "\n", "")
        elif junction == "kit":
            head = ELEMENT.sub(r"X\1 \2 \3 sky130_fd_pr__model__parasitic__diode_pw2dn area=\4 perim=\5", head)
        assert len(ELEMENT.findall(head)) == (8 if junction == "own" else 0)
        assert head.count("sky130_fd_pr__model__parasitic__diode_pw2dn") == (8 if junction == "kit" else 0)
        return head + LOG_STACK.format(transient=TRANSIENT.format(path=wave) if transient else "")

    code, log = simulate(folder, "sine.sp", schematics(*DETECTOR), params="irms=10n fin=10k", edit=edit, corner=corner)
    assert code == 0, log[-2000:]
    point = {name: float(value) for name, value in re.findall(r"^v\(([\w.]+)\) = ([-+0-9.eE]+)$", log, re.M)}
    assert set(point) == {"xdut.x1.mid", "in"}, log[-2000:]
    return point, np.loadtxt(wave) if transient else None


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_elements_keep_the_log_stack_operating_point(tmp_path, corner):
    with_elements, wave = log_stack(tmp_path, corner, "own")
    without, reference = log_stack(tmp_path, corner, "none")
    print(f"{corner}: MID {without['xdut.x1.mid']:.4f} V without, {with_elements['xdut.x1.mid']:.4f} V with the elements,"
          f" {np.abs(wave[:, 1] - reference[:, 1]).max() * 1e6:.1f} uV apart at most along the transient")

    for net in ("xdut.x1.mid", "in"):
        assert with_elements[net] == pytest.approx(without[net], abs=1e-3)
    assert np.array_equal(wave[:, 0], reference[:, 0])
    assert len(wave) == 2001
    for column in (1, 3):
        assert np.abs(wave[:, column] - reference[:, column]).max() < 1e-3


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_kit_diode_breaks_the_log_stack_operating_point(tmp_path, corner):
    kit, _ = log_stack(tmp_path, corner, "kit", transient=False)
    without, _ = log_stack(tmp_path, corner, "none", transient=False)
    print(f"{corner}: MID {without['xdut.x1.mid']:.4f} V without, {kit['xdut.x1.mid']:.4f} V with the kit's diode")

    assert abs(kit["xdut.x1.mid"] - without["xdut.x1.mid"]) > 0.1


# A hierarchical name that reaches no node of the schematics makes a node of
# its own, which the element's leakage pulls up to VDD.
def anode_volts(tmp_path, edit=None):
    """The operating point of every element's anode in the sine deck at 10 nA DC, on the schematics."""
    def rewrite(body):
        head = re.sub(r"^Bin feed in I = .*$", "Bin feed in I = {irms}", body.split(".control")[0], flags=re.M)
        if edit:
            head = edit(head)
        anodes = sorted({anode for _, anode, _, _, _ in elements(head)})
        prints = "\n".join(f"print v({anode})" for anode in anodes)
        return head + f".control\nset num_threads=1\nop\n{prints}\n.endc\n.end\n"

    code, log = simulate(tmp_path, "sine.sp", schematics(*DETECTOR), params="irms=10n fin=10k", edit=rewrite)
    assert code == 0, log[-2000:]
    return {name: float(value) for name, value in re.findall(r"^v\(([\w.]+)\) = ([-+0-9.eE]+)$", log, re.M)}


def test_every_element_reaches_a_node_of_the_schematics(tmp_path):
    volts = anode_volts(tmp_path)

    assert set(volts) == {f"xdut.{net}" for _, _, net in DETECTOR_ISLANDS}
    assert max(volts.values()) < 1.5


def test_element_on_a_misspelt_node_floats_up(tmp_path):
    # deliberate test bug: one element's anode names a node that no schematic holds
    volts = anode_volts(tmp_path, edit=lambda head: head.replace("Dxdut_x3_mq1 xdut.x3.mid", "Dxdut_x3_mq1 xdut.x3.midd"))

    assert volts["xdut.x3.midd"] > 3.0
