import pathlib

import klayout.db as kdb
import pytest

from rastercells import tech
from rastercells.cells import log_square as cell_module
from rastercells.sizing import SizingError, load

from layouts import Nets, kit_params, port_labels, region, schematic_devices, subcircuit_ports, um, written

SCHEMATIC = pathlib.Path(__file__).parent.parent / "schematic" / "log_square.spice"


@pytest.fixture(scope="module")
def sized():
    stack, mirror = cell_module.sizes()
    return {"stack": stack, "mirror": mirror}


@pytest.fixture(scope="module")
def drawn():
    return cell_module.log_square()


@pytest.fixture(scope="module")
def layout(drawn, tmp_path_factory):
    return written(drawn, tmp_path_factory.mktemp("log_square"))


def box_region(box):
    return kdb.Region(kdb.Box(*(um(value) for value in box)))


def centre(box, origin):
    return ((box[0] + box[2]) / 2 + origin[0], (box[1] + box[3]) / 2 + origin[1])


# ports
def test_every_port_is_labelled_on_metal(layout):
    assert port_labels(layout) == set(cell_module.PORTS)


def test_schematic_ports_match_the_generator():
    assert subcircuit_ports(SCHEMATIC) == cell_module.PORTS


def test_signal_ports_leave_at_the_cell_edges(drawn):
    (x0, _), (x1, _) = drawn.cell.bounding_box()
    assert drawn.pin("IN", "met2")[0] == pytest.approx(x0)
    assert drawn.pin("IBIAS", "met2")[0] == pytest.approx(x0)
    assert drawn.pin("REF", "met2")[2] == pytest.approx(x1)


# devices
def test_schematic_carries_the_sizing():
    devices = schematic_devices(SCHEMATIC)
    sizing = load()["log_square"]
    assert sorted(devices) == sorted(sizing)
    for name, (_, _, params) in devices.items():
        expected = sizing[name]
        assert params == kit_params(expected["w"], expected["l"], expected["fingers"]), name


def test_generator_draws_the_sizing(sized):
    sizing = load()["log_square"]
    for name in cell_module.STACKS:
        assert (sizing[name]["w"], sizing[name]["l"], sizing[name]["fingers"]) == tuple(sized["stack"].values())
    for name in cell_module.MIRRORS:
        assert (sizing[name]["w"], sizing[name]["l"], sizing[name]["fingers"]) == tuple(sized["mirror"].values())


def test_unequal_stack_sizes_fail():
    cells = load()
    cells["log_square"] = {**cells["log_square"], "MR2": {**cells["log_square"]["MR2"], "fingers": 99}}
    with pytest.raises(SizingError, match="unequal sizes"):
        cell_module.sizes(cells)


def test_missing_device_fails():
    cells = load()
    cells["log_square"] = {name: entry for name, entry in cells["log_square"].items() if name != "MB2"}
    with pytest.raises(SizingError, match="no MB2"):
        cell_module.sizes(cells)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(SizingError, match="run make sizing"):
        load(tmp_path / "sizing.json")


def test_every_stack_device_has_its_body_on_its_source():
    for name, (nets, _, _) in schematic_devices(SCHEMATIC).items():
        if name.startswith(("MI", "MR")):
            drain, gate, source, body = nets
            assert drain == gate and body == source, name


def test_gate_count_matches_the_fingers(layout, sized):
    gates = region(layout, "poly") & region(layout, "diff")
    expected = 4 * sized["stack"]["fingers"] + 4 * sized["mirror"]["fingers"]
    assert gates.count() == expected


# islands
def test_each_nfet_sits_alone_in_its_own_island(layout, sized):
    islands = region(layout, "dnwell") - region(layout, "nwell")
    assert islands.count() == 6
    nfet_gates = (region(layout, "poly") & region(layout, "diff")) - region(layout, "nwell")
    for island in islands.each():
        inside = nfet_gates & kdb.Region(island)
        assert inside.count() in (sized["stack"]["fingers"], sized["mirror"]["fingers"])


def test_islands_name_each_nfet_with_its_body_net():
    devices = schematic_devices(SCHEMATIC)
    found = {(entry.device, entry.net) for entry in cell_module.islands()}
    assert found == {("MI1", "MID"), ("MI2", "VSS"), ("MR1", "RMID"), ("MR2", "VSS"), ("MB1", "VSS"), ("MB2", "VSS")}
    for device, net in found:
        _, _, source, body = devices[device][0]
        assert source == body == net, device


def test_islands_are_the_isolated_p_wells(layout):
    wells = region(layout, "dnwell") - region(layout, "nwell")
    assert all(polygon.is_box() for polygon in wells.each())
    boxes = [polygon.bbox() for polygon in wells.each()]
    drawn = sorted(tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top)) for box in boxes)
    assert drawn == sorted(entry.box for entry in cell_module.islands())


def test_islands_follow_a_changed_sizing():
    cells = load()
    cells["log_square"] = {
        name: {**entry, "fingers": 7} if name in cell_module.STACKS else entry
        for name, entry in cells["log_square"].items()
    }
    boxes = {entry.device: entry.box for entry in cell_module.islands(cells)}
    sized = {entry.device: entry.box for entry in cell_module.islands()}
    assert boxes["MI1"][2] - boxes["MI1"][0] < sized["MI1"][2] - sized["MI1"][0]
    assert boxes["MB1"][0] < sized["MB1"][0]


def test_each_device_lies_on_its_nets_with_an_island_body_on_the_island_net(tmp_path):
    devices = schematic_devices(SCHEMATIC)
    traced = written(cell_module.log_square(), tmp_path)
    top = traced.top_cell()
    text_layer = traced.layer(*tech.layer("met1_label"))
    plan = cell_module._floorplan(*cell_module.sizes())

    # name the inner nets at one terminal each
    for name, terminal, net in (("MI2", "G", "MID"), ("MR2", "G", "RMID"), ("MB2", "D", "PBIAS")):
        drawing, _, origin = plan[name]
        x, y = centre(drawing.pin(terminal), origin)
        top.shapes(text_layer).insert(kdb.Text(net, kdb.Trans(kdb.Point(um(x), um(y)))))

    nets = Nets(traced, ["met1", "met2"], {"via": ("met1", "met2")}, {"met1_label": "met1", "met2_label": "met2"})
    assert nets.shorts() == []
    assert sorted(plan) == sorted(devices)
    for name, (drawing, _, origin) in plan.items():
        drain, gate, source, _ = devices[name][0]
        for terminal, net in (("D", drain), ("G", gate), ("S", source)):
            assert nets.net("met1", centre(drawing.pin(terminal), origin)) == {net}, (name, terminal)
    for entry in cell_module.islands():
        body = devices[entry.device][0][3]
        tap = (region(traced, "tap") & box_region(entry.box)).bbox()
        assert nets.net("met1", (tap.center().x / 1000, tap.center().y / 1000)) == {entry.net} == {body}, entry.device


def test_pfets_sit_in_the_deep_n_well(layout):
    pfet_gates = (region(layout, "poly") & region(layout, "diff")) & region(layout, "nwell")
    assert pfet_gates.count() == 2
    assert (pfet_gates - region(layout, "dnwell")).is_empty()


def test_guard_ring_encloses_the_deep_n_well(layout):
    taps = region(layout, "tap") & region(layout, "psdm")
    outer = max(taps.each(), key=lambda polygon: polygon.area())
    assert outer.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(outer.each_point_hole(0))))
    assert (region(layout, "dnwell") - hole).is_empty()


def test_wrong_kit_fails():
    with pytest.raises(tech.TechError, match="nokit"):
        cell_module.log_square(kit="nokit")
