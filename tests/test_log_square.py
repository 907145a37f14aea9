import pathlib

import klayout.db as kdb
import pytest

from rastercells import tech
from rastercells.cells import log_square as cell_module
from rastercells.sizing import SizingError, load

from layouts import port_labels, region, schematic_devices, subcircuit_ports, written

SCHEMATIC = pathlib.Path(__file__).parent.parent / "schematic" / "log_square.spice"


@pytest.fixture(scope="module")
def sized():
    stack, mirror = cell_module.sizes()
    return {"stack": stack, "mirror": mirror}


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return written(cell_module.log_square(), tmp_path_factory.mktemp("log_square"))


# ports
def test_every_port_is_labelled_on_metal(layout):
    assert port_labels(layout) == set(cell_module.PORTS)


def test_schematic_ports_match_the_generator():
    assert subcircuit_ports(SCHEMATIC) == cell_module.PORTS


# devices
def test_schematic_carries_the_sizing():
    devices = schematic_devices(SCHEMATIC)
    sizing = load()["log_square"]
    assert sorted(devices) == sorted(sizing)
    for name, (_, _, params) in devices.items():
        expected = sizing[name]
        assert params == {"W": expected["w"], "L": expected["l"], "m": expected["fingers"]}, name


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
