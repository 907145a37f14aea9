import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from rastercells import variants
from rastercells.sizing import load

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "primitives"
CONFIG = ROOT / "signoff" / "primitives.toml"

MOS_BENCHES = {
    "nfet_current.sp": variants.nfet_w5_l1_f4_tap,
    "pfet_current.sp": variants.pfet_w5_l1_f2_tap,
}


def instances(deck, subcircuit):
    """Each X line of the deck that calls the subcircuit, as (name, nets, params)."""
    found = []
    for line in (BENCHES / deck).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional[-1] != subcircuit:
            continue
        params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
        found.append((words[0], positional[:-1], {key: float(value) for key, value in params.items()}))
    return found


def spec_rows():
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


def island_boxes():
    pins = variants.dnw_ring_islands().pins
    boxes = []
    for index in range(1, 3):
        [(layer_name, box)] = pins[f"island{index}"]
        assert layer_name == "pwell"
        boxes.append(box)
    return boxes


def overlap_capacitance():
    """Magic's p-well to deep n-well overlap capacitance in aF/um2, from the kit."""
    tech_file = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    values = set(re.findall(r"^\s*defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+(\S+)", tech_file.read_text(), re.M))
    assert len(values) == 1, f"Magic's technology file gives {values or 'no'} p-well to deep n-well overlap"
    return float(values.pop())


# thick-oxide MOS benches

@pytest.mark.parametrize("deck", sorted(MOS_BENCHES))
def test_reference_matches_the_primitive(deck):
    drawn = MOS_BENCHES[deck]()
    [(_, model, _, params)] = drawn.netlist.instances
    duts = instances(deck, drawn.cell.name)
    references = instances(deck, model)

    assert len(duts) == len(references) == 2
    for (_, dut_nets, _), (_, reference_nets, reference_params) in zip(duts, references):
        assert len(dut_nets) == len(drawn.netlist.ports)
        assert dut_nets[1:] == reference_nets[1:]
        assert reference_params == {key.lower(): value for key, value in params.items()}


# deep n-well island bench

def test_island_bench_follows_the_ports():
    drawn = variants.dnw_ring_islands()
    copies = instances("island_isolation.sp", drawn.cell.name)

    assert len(copies) == 3
    for name, nets, _ in copies:
        prefix = name[1:]
        assert nets == [f"{prefix}_{port.lower()}" for port in drawn.netlist.ports]


def test_island_bounds_are_half_the_overlap_capacitance():
    overlap = overlap_capacitance()
    rows = spec_rows()

    for index, (x0, y0, x1, y1) in enumerate(island_boxes(), start=1):
        bound = 0.5 * overlap * (x1 - x0) * (y1 - y0) / 1000
        row = rows[f"island{index}_capacitance"]
        assert row["figure"] == f"island_isolation.iso{index}_dnw_ff"
        assert 0 <= bound - row["min"] < 0.01


def test_junction_deck_has_the_island_sizes():
    junctions = {name.lower(): params for name, _, params in instances("island_junction.sp", "sky130_fd_pr__model__parasitic__diode_pw2dn")}

    for index, (x0, y0, x1, y1) in enumerate(island_boxes(), start=1):
        area = (x1 - x0) * (y1 - y0)
        perimeter = 2 * (x1 - x0 + y1 - y0)
        assert math.isclose(junctions[f"xjunction{index}"]["area"], area, abs_tol=1e-6)
        assert math.isclose(junctions[f"xjunction{index}"]["perim"], perimeter, abs_tol=1e-6)
        assert math.isclose(junctions[f"xjunction{index}_area"]["area"], area, abs_tol=1e-6)
        assert junctions[f"xjunction{index}_area"]["perim"] == 0


# mirror benches

NET_NAMES = {"S": "source"}

@pytest.mark.parametrize("deck, variant", [
    ("mirror_ratio.sp", variants.mirror_pfet_w5_l2_f2_1x4),
    ("bias_mirror.sp", variants.mirror_lowpass2_bias),
])
def test_mirror_benches_follow_the_ports(deck, variant):
    drawn = variant()
    copies = instances(deck, drawn.cell.name)

    assert [name for name, _, _ in copies] == ["xequal", "xmid"]
    for name, nets, _ in copies:
        assert nets == [f"{NET_NAMES.get(port, port.lower())}_{name[1:]}" for port in drawn.netlist.ports]


MEASURE = re.compile(r"^let (\w+) = abs\(100 \* \(-?i\((\w+)\) (?:\* (\d+) / 100n|/ 100n / (\d+)) - 1\)\)$", re.M)


@pytest.mark.parametrize("deck, variant, figures", [
    ("mirror_ratio.sp", variants.mirror_pfet_w5_l2_f2_1x4, {"ratio_error", "ratio_mid_error"}),
    ("bias_mirror.sp", variants.mirror_lowpass2_bias, {"level_error", "copy_bias_error", "shift_bias_error", "tail_error", "second_tail_error", "level_mid_error", "tail_mid_error"}),
])
def test_mirror_benches_expect_the_drawn_ratios(deck, variant, figures):
    # Each figure divides the current of one holding source by the reference
    # current, scaled by the ratio of m between the drain behind that source and D1.
    drawn = variant()
    fingers = {nets[0]: params["m"] for _, _, nets, params in drawn.netlist.instances}
    text = (BENCHES / deck).read_text()
    sources = {words[0]: words[1] for words in (line.split() for line in text.splitlines()) if words and words[0].startswith("V")}

    found = {}
    for name, source, divisor, multiple in MEASURE.findall(text):
        port = sources[source].rsplit("_", 1)[0].upper()
        expected = fingers[port] / fingers["D1"]
        measured = 1 / int(divisor) if divisor else int(multiple)
        found[name] = (port, measured, expected)
    assert set(found) == figures
    for name, (port, measured, expected) in found.items():
        assert measured == pytest.approx(expected), f"{name} reads {port} at {measured} of the reference, and m gives {expected}"


# MiM array bench

def test_mim_bench_follows_the_ports():
    drawn = variants.mim_array_lowpass2()
    copies = instances("mim_capacitance.sp", drawn.cell.name)

    assert len(copies) == 2
    for name, nets, _ in copies:
        assert nets == [f"{name[1:]}_{port.lower()}" for port in drawn.netlist.ports]


def test_mim_bounds_are_centred_on_the_sizing():
    # The cap corners move each plate by 11% and the array's own wiring adds
    # up to 3%, unequally between the plates.
    capacitors = load(part="capacitors")
    rows = spec_rows()
    mim1 = capacitors["mim1"] * 1e12
    mim2 = capacitors["mim2"] * 1e12

    for row, value, share in (
        (rows["mim_top1_capacitance"], mim1, 0.18),
        (rows["mim_top2_capacitance"], mim2, 0.18),
        (rows["mim_plate_ratio"], mim2 / mim1, 0.03),
    ):
        assert row["min"] == pytest.approx(value * (1 - share), abs=0.01)
        assert row["max"] == pytest.approx(value * (1 + share), abs=0.01)
