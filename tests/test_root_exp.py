import copy
import pathlib
import subprocess
import sys
from types import SimpleNamespace

import gdstk
import klayout.db as kdb
import pytest

from rastercells import tech
from rastercells.cells import root_exp as cell_module
from rastercells.primitives.mos import mos
from rastercells.sizing import SizingError, load

from layouts import Nets, island_holds, kit_params, port_labels, region, schematic_devices, subcircuit_ports, um, written

ROOT = pathlib.Path(__file__).parent.parent
SCHEMATIC = ROOT / "schematic" / "root_exp.spice"
RINGS = ROOT / "rules" / "rings.py"


@pytest.fixture(scope="module")
def sized():
    return cell_module.sizes()


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("root_exp")


@pytest.fixture(scope="module")
def drawn():
    return cell_module.root_exp()


@pytest.fixture(scope="module")
def layout(drawn, folder):
    return written(drawn, folder)


def box_region(box):
    return kdb.Region(kdb.Box(*(um(value) for value in box)))


def gates(layout):
    return region(layout, "poly") & region(layout, "diff")


def offset_in(layout, island, sized, folder):
    """The island's nfet drawn alone, and the offset that puts its gates on the cell's gates in the island."""
    entry = sized[island.device]
    body = cell_module.SINGLES[island.device][1]
    device = mos(cell_module.NFET, entry["w"], entry["l"], entry["fingers"], body=body, labels=False)
    alone = gates(written(device, folder)).bbox()
    inside = (gates(layout) & box_region(island.box)).bbox()
    return device, ((inside.left - alone.left) / 1000, (inside.bottom - alone.bottom) / 1000)


def well_boxes(layout):
    """The isolated p-wells as sorted boxes in um."""
    wells = region(layout, "dnwell") - region(layout, "nwell")
    boxes = [polygon.bbox() for polygon in wells.each()]
    return sorted(tuple(round(value / 1000, 3) for value in (box.left, box.bottom, box.right, box.top)) for box in boxes)


def shifted(box, offset):
    return (box[0] + offset[0], box[1] + offset[1], box[2] + offset[0], box[3] + offset[1])


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# ports
def test_every_port_is_labelled_on_metal(layout):
    assert port_labels(layout) == set(cell_module.PORTS)


def test_schematic_ports_match_the_generator():
    assert subcircuit_ports(SCHEMATIC) == cell_module.PORTS


def test_signal_ports_leave_at_the_cell_edges(drawn):
    (x0, _), (x1, _) = drawn.cell.bounding_box()
    assert drawn.pin("IN", "met2")[0] == pytest.approx(x0)
    assert drawn.pin("CASCODE", "met2")[0] == pytest.approx(x0)
    assert drawn.pin("OUT", "met2")[2] == pytest.approx(x1)


# devices
def test_schematic_carries_the_sizing():
    devices = schematic_devices(SCHEMATIC)
    sizing = load()["root_exp"]
    assert sorted(devices) == sorted(sizing)
    for name, (_, model, params) in devices.items():
        expected = sizing[name]
        assert model == tech.DEVICES[expected["device"]]["model"], name
        assert params == kit_params(expected["w"], expected["l"], expected["fingers"] * expected["units"]), name


def test_generator_draws_the_sizing(sized):
    sizing = load()["root_exp"]
    for name in cell_module.SINGLES:
        assert sized[name] == {key: sizing[name][key] for key in ("w", "l", "fingers")}, name
    output = sized["output"]
    for name, ratio in zip(cell_module.OUTPUT_MIRROR, output["ratios"]):
        assert (sizing[name]["w"], sizing[name]["l"], sizing[name]["fingers"], sizing[name]["units"]) == (
            output["w"], output["l"], output["fingers"], ratio,
        ), name


def test_nfet_gate_count_matches_the_fingers(layout, sized):
    nfet_gates = gates(layout) - region(layout, "nwell")
    expected = sum(sized[name]["fingers"] for name, (device, _, _) in cell_module.SINGLES.items() if device == cell_module.NFET)
    assert nfet_gates.count() == expected


def test_devices_with_a_body_tap_have_their_body_on_their_supply():
    supplies = {cell_module.PFET: "VDD", cell_module.NFET: "VSS"}
    devices = schematic_devices(SCHEMATIC)
    tapped = [name for name, (_, body, _) in cell_module.SINGLES.items() if body == "tap"]
    assert sorted(tapped) == ["MKO0", "MKO1", "MQC"]
    for name in tapped:
        nets = devices[name][0]
        supply = supplies[cell_module.SINGLES[name][0]]
        assert nets[3] == supply and nets[2] != supply, name


# islands
def test_islands_name_each_nfet_with_its_body_net():
    devices = schematic_devices(SCHEMATIC)
    found = {(island.device, island.net) for island in cell_module.islands()}
    assert found == {("MQ1", "MID"), ("MQ2", "VSS"), ("MQC", "VSS"), ("MQB", "VSS")}
    for device, net in found:
        _, _, source, body = devices[device][0]
        assert body == net, device
        assert (source == body) == (cell_module.SINGLES[device][1] == "source"), device


def test_islands_are_the_isolated_p_wells(layout):
    wells = region(layout, "dnwell") - region(layout, "nwell")
    assert all(polygon.is_box() for polygon in wells.each())
    assert well_boxes(layout) == sorted(island.box for island in cell_module.islands())


def test_each_island_holds_its_device_and_its_fingers(layout, sized, folder):
    for island in cell_module.islands():
        assert (gates(layout) & box_region(island.box)).count() == sized[island.device]["fingers"], island.device
        device, offset = offset_in(layout, island, sized, folder)
        cell = gdstk.Cell(f"{island.device}_alone")
        cell.add(gdstk.Reference(device.cell, origin=offset))
        cell.flatten()
        alone = SimpleNamespace(cell=cell)
        assert island_holds(written(alone, folder), alone, island.box), island.device


# MQ2's drain reaches MQB's gate over whichever of the two is shorter, and PK
# leaves a narrow MQB's drain right of MQC.
@pytest.mark.parametrize("changes", [
    (),
    (("MQ1", "w", 5.0), ("MQ2", "w", 5.0)),
    (("MQB", "w", 5.0),),
    (("MQB", "fingers", 1),),
    (("MQC", "w", 2.0), ("MQC", "fingers", 2)),
], ids=["sized", "shorter_mqb", "taller_mqb", "narrow_mqb", "wide_mqc"])
def test_each_island_device_lies_on_its_nets_with_its_body_on_the_island_net(changes, tmp_path):
    devices = schematic_devices(SCHEMATIC)
    cells = changed(*changes)
    sized = cell_module.sizes(cells)
    layout = written(cell_module.root_exp(cells=cells), tmp_path)
    traced = kdb.Layout()
    traced.read(str(tmp_path / "root_exp.gds"))
    top = traced.top_cell()
    text_layer = traced.layer(*tech.layer("met1_label"))

    # name the inner nets at one terminal each
    islands = cell_module.islands(cells)
    placements = {island.device: offset_in(layout, island, sized, tmp_path) for island in islands}
    for device_name, terminal, net in (("MQ2", "G", "MID"), ("MQ1", "D", "D1"), ("MQC", "D", "PO"), ("MQB", "D", "PK")):
        device, offset = placements[device_name]
        x, y = centre(shifted(device.pin(terminal), offset))
        top.shapes(text_layer).insert(kdb.Text(net, kdb.Trans(kdb.Point(um(x), um(y)))))

    nets = Nets(traced, ["met1", "met2"], {"via": ("met1", "met2")}, {"met1_label": "met1", "met2_label": "met2"})
    assert nets.shorts() == []
    for island in islands:
        device, offset = placements[island.device]
        drain, gate, source, body = devices[island.device][0]
        for terminal, net in (("D", drain), ("G", gate), ("S", source)):
            assert nets.net("met1", centre(shifted(device.pin(terminal), offset))) == {net}, (island.device, terminal)
        tap = (region(traced, "tap") & box_region(island.box)).bbox()
        assert nets.net("met1", (tap.center().x / 1000, tap.center().y / 1000)) == {island.net} == {body}, island.device


def test_islands_follow_a_changed_sizing(tmp_path):
    cells = changed(("MQB", "fingers", 6))
    redrawn = written(cell_module.root_exp(cells=cells), tmp_path)
    boxes = {island.device: island.box for island in cell_module.islands(cells)}
    assert well_boxes(redrawn) == sorted(boxes.values())
    sized = {island.device: island.box for island in cell_module.islands()}
    assert boxes["MQB"][2] - boxes["MQB"][0] > sized["MQB"][2] - sized["MQB"][0]


# rings
def test_cell_passes_the_ring_check(drawn, folder):
    path = folder / "root_exp.gds"
    result = subprocess.run([sys.executable, str(RINGS), str(path)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "root_exp: pass"


# sizing
def changed(*changes):
    cells = copy.deepcopy(load())
    for name, key, value in changes:
        cells["root_exp"][name][key] = value
    return cells


@pytest.mark.parametrize("name, key, value", [
    ("MQ1", "fingers", 4),
    ("MQ2", "fingers", 4),
    ("MKO0", "w", 6.0),
    ("MKO1", "w", 6.0),
    ("MKO1", "l", 4.0),
])
def test_a_changed_size_in_a_matched_pair_fails_either_way(name, key, value):
    with pytest.raises(SizingError, match="unequal sizes"):
        cell_module.sizes(changed((name, key, value)))


@pytest.mark.parametrize("name", ["MPO0", "MPO1"])
def test_a_changed_output_mirror_device_fails_either_way(name):
    with pytest.raises(SizingError, match="unequal units"):
        cell_module.sizes(changed((name, "l", 4.0)))


def test_a_device_of_the_other_polarity_fails():
    with pytest.raises(SizingError, match="MKB of root_exp as nfet_g5v0d10v5"):
        cell_module.sizes(changed(("MKB", "device", "nfet_g5v0d10v5")))


def test_an_output_mirror_of_nfets_fails():
    cells = changed(("MPO0", "device", "nfet_g5v0d10v5"), ("MPO1", "device", "nfet_g5v0d10v5"))
    with pytest.raises(SizingError, match="MPO0, MPO1 of root_exp as nfet_g5v0d10v5"):
        cell_module.sizes(cells)


def test_more_units_of_a_single_device_fail():
    with pytest.raises(SizingError, match="MQB of root_exp 2 units"):
        cell_module.sizes(changed(("MQB", "units", 2)))


def test_a_device_the_layout_does_not_draw_fails():
    cells = copy.deepcopy(load())
    cells["root_exp"]["MQ3"] = dict(cells["root_exp"]["MQ2"])
    with pytest.raises(SizingError, match="MQ3 for root_exp, which the layout does not draw"):
        cell_module.sizes(cells)


@pytest.mark.parametrize("name", ["MKB", "MQC"])
def test_missing_device_fails(name):
    cells = copy.deepcopy(load())
    del cells["root_exp"][name]
    with pytest.raises(SizingError, match=f"no {name}"):
        cell_module.sizes(cells)


def test_garbled_device_fails():
    cells = copy.deepcopy(load())
    del cells["root_exp"]["MQ1"]["w"]
    with pytest.raises(SizingError, match="MQ1 of root_exp without 'w'"):
        cell_module.sizes(cells)
    cells["root_exp"]["MQ1"] = "W=10"
    with pytest.raises(SizingError, match="MQ1 of root_exp as 'W=10', not a table"):
        cell_module.sizes(cells)


def test_wrong_kit_fails():
    with pytest.raises(tech.TechError, match="nokit"):
        cell_module.root_exp(kit="nokit")
