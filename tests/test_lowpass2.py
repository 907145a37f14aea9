import copy
import pathlib
import subprocess
import sys

import gdstk
import klayout.db as kdb
import pytest

from rastercells import tech
from rastercells.cells import lowpass2 as cell_module
from rastercells.draw import label, rect, write_gds
from rastercells.primitives.mos import mos
from rastercells.sizing import SizingError, load, sized_capacitors

from layouts import Nets, TraceError, kit_params, port_labels, read, region, schematic_devices, subcircuit_ports, um, written

ROOT = pathlib.Path(__file__).parent.parent
SCHEMATIC = ROOT / "schematic" / "lowpass2.spice"


@pytest.fixture(scope="module")
def drawn():
    return cell_module.lowpass2()


@pytest.fixture(scope="module")
def gds(drawn, tmp_path_factory):
    path = tmp_path_factory.mktemp("lowpass2") / "lowpass2.gds"
    write_gds(drawn.cell, path)
    return path


@pytest.fixture(scope="module")
def layout(gds):
    return read(gds)


# ports
def test_every_port_is_labelled_on_metal(layout):
    assert port_labels(layout) == set(cell_module.PORTS)


def test_schematic_ports_match_the_generator():
    assert subcircuit_ports(SCHEMATIC) == cell_module.PORTS


def test_signal_ports_leave_at_the_left_edge(drawn):
    (x0, _), _ = drawn.cell.bounding_box()
    for port in ("IN", "OUT", "SHIFTED", "IBIAS"):
        assert drawn.pin(port, "met2")[0] == pytest.approx(x0), port


def test_shifted_joins_the_drain_of_mk1_and_the_source_of_md1(layout):
    devices = schematic_devices(SCHEMATIC)
    assert devices["MK1"][0][0] == devices["MD1"][0][2] == "SHIFTED"
    sized = cell_module.sizes()
    plan = cell_module._floorplan(sized)
    nets = Nets(layout, ["met1", "met2"], {"via": ("met1", "met2")}, {"met1_label": "met1", "met2_label": "met2"})
    assert nets.shorts() == []
    for name, terminal in (("MK1", "D"), ("MD1", "S")):
        entry = sized["singles"][name]
        device = mos(cell_module.PFET, entry["w"], entry["l"], entry["fingers"], body="tap", labels=False)
        box = device.pin(terminal)
        x, y = plan["singles"][name]
        assert nets.net("met1", ((box[0] + box[2]) / 2 + x, (box[1] + box[3]) / 2 + y)) == {"SHIFTED"}, name


def test_ibias_and_vss_reach_mx_and_mkn(layout):
    devices = schematic_devices(SCHEMATIC)
    sized = cell_module.sizes()
    plan = cell_module._floorplan(sized)
    nets = Nets(layout, ["met1", "met2"], {"via": ("met1", "met2")}, {"met1_label": "met1", "met2_label": "met2"})
    assert nets.shorts() == []
    for name in cell_module.NFET_SINGLES:
        entry = sized["singles"][name]
        device = mos(cell_module.NFET, entry["w"], entry["l"], entry["fingers"], body="tap", labels=False)
        drain, gate, _, body = devices[name][0]
        x, y = plan["singles"][name]
        for terminal, net in (("D", drain), ("G", gate), ("B", body)):
            box = device.pin(terminal)
            traced = nets.net("met1", ((box[0] + box[2]) / 2 + x, (box[1] + box[3]) / 2 + y))
            assert traced == ({net} if net in cell_module.PORTS else set()), (name, terminal)


# sizes
def test_schematic_carries_the_sizing():
    devices = schematic_devices(SCHEMATIC)
    sizing = load()["lowpass2"]
    transistors = {name: entry for name, entry in devices.items() if name.startswith("M")}
    assert sorted(transistors) == sorted(sizing)
    for name, (_, _, params) in transistors.items():
        expected = sizing[name]
        assert params == kit_params(expected["w"], expected["l"], expected["fingers"] * expected["units"]), name


def test_schematic_carries_the_capacitor_counts():
    side, units = sized_capacitors()
    devices = schematic_devices(SCHEMATIC)
    for name, count in zip(("C1", "C2"), units):
        assert devices[name][2] == kit_params(side, side, count), name


def test_generator_draws_the_sizing():
    sized = cell_module.sizes()
    sizing = load()["lowpass2"]
    for name in cell_module.TRANSLINEAR:
        assert (sizing[name]["w"], sizing[name]["l"], sizing[name]["fingers"]) == tuple(sized["translinear"].values())
    assert sorted(sized["singles"]) == sorted({**cell_module.SINGLES, **cell_module.NFET_SINGLES})
    for name, entry in sized["singles"].items():
        assert entry == {"w": sizing[name]["w"], "l": sizing[name]["l"], "fingers": sizing[name]["fingers"] * sizing[name]["units"]}
    for key, (group, _, _, _, _) in cell_module.MIRRORS.items():
        assert sized["mirrors"][key]["ratios"] == tuple(sizing[name]["units"] for name in group)


def test_changed_translinear_size_fails():
    cells = load()
    cells["lowpass2"] = {**cells["lowpass2"], "MA": {**cells["lowpass2"]["MA"], "fingers": 3}}
    with pytest.raises(SizingError, match="unequal sizes"):
        cell_module.sizes(cells)


def test_changed_mirror_size_fails():
    cells = load()
    cells["lowpass2"] = {**cells["lowpass2"], "MNT2": {**cells["lowpass2"]["MNT2"], "l": 4.0}}
    with pytest.raises(SizingError, match="unequal units"):
        cell_module.sizes(cells)


def test_extra_device_fails():
    cells = load()
    cells["lowpass2"] = {**cells["lowpass2"], "MZ": dict(cells["lowpass2"]["MU"])}
    with pytest.raises(SizingError, match="MZ"):
        cell_module.sizes(cells)


@pytest.mark.parametrize("name", ["MKB", "MX", "MKN"])
def test_missing_device_fails(name):
    cells = load()
    cells["lowpass2"] = {other: entry for other, entry in cells["lowpass2"].items() if other != name}
    with pytest.raises(SizingError, match=f"no {name}"):
        cell_module.sizes(cells)


@pytest.mark.parametrize("name, device", [
    ("MKL", "nfet_g5v0d10v5"),
    ("MX", "pfet_g5v0d10v5"),
    ("MKN", "pfet_g5v0d10v5"),
])
def test_wrong_polarity_fails(name, device):
    cells = load()
    cells["lowpass2"] = {**cells["lowpass2"], name: {**cells["lowpass2"][name], "device": device}}
    with pytest.raises(SizingError, match=f"{name} of lowpass2 as {device}"):
        cell_module.sizes(cells)


@pytest.mark.parametrize("name", ["MU", "MX", "MKN"])
def test_garbled_device_fails(name):
    cells = load()
    cells["lowpass2"] = {**cells["lowpass2"], name: {"w": 10.0}}
    with pytest.raises(SizingError, match=name):
        cell_module.sizes(cells)


@pytest.mark.parametrize("name, key, value", [
    ("MX", "fingers", 8),
    ("MX", "l", 4.0),
    ("MKN", "w", 4.0),
    ("MKN", "units", 2),
])
def test_changed_bias_cascode_size_is_drawn(name, key, value, tmp_path):
    cells = changed({(name,): {key: value}})
    entry = cells["lowpass2"][name]
    assert cell_module.sizes(cells)["singles"][name] == {"w": entry["w"], "l": entry["l"], "fingers": entry["fingers"] * entry["units"]}
    layout = written(cell_module.lowpass2(cells=cells), tmp_path)
    island = next(island for island in cell_module.islands(cells) if island["devices"] == (name,))
    box = kdb.Region(kdb.Box(*(um(value) for value in island["box"])))
    gates = (region(layout, "poly") & region(layout, "diff")) & box
    assert gates.count() == entry["fingers"] * entry["units"]
    assert {(gate.bbox().width(), gate.bbox().height()) for gate in gates.each()} == {(um(entry["l"]), um(entry["w"]))}


# islands
def test_islands_are_those_drawn(layout):
    drawn = region(layout, "dnwell") - region(layout, "nwell")
    listed = cell_module.islands()
    assert drawn.count() == len(listed) == len(cell_module.TRANSLINEAR) + len(cell_module.NFET_SINGLES) + 2
    for entry in listed:
        box = kdb.Box(*(um(value) for value in entry["box"]))
        assert (kdb.Region(box) ^ (drawn & kdb.Region(box))).is_empty(), entry["devices"]


def test_each_translinear_island_holds_its_one_device(layout):
    sized = cell_module.sizes()
    gates = (region(layout, "poly") & region(layout, "diff")) - region(layout, "nwell")
    entries = {entry["devices"][0]: entry for entry in cell_module.islands() if entry["devices"][0] in cell_module.TRANSLINEAR}
    assert sorted(entries) == sorted(cell_module.TRANSLINEAR)
    for name, entry in entries.items():
        box = kdb.Region(kdb.Box(*(um(value) for value in entry["box"])))
        assert (gates & box).count() == sized["translinear"]["fingers"], name
        assert entry["net"] == cell_module.TRANSLINEAR[name][2]


def test_mx_and_mkn_sit_side_by_side_each_in_an_island_on_vss(layout):
    sized = cell_module.sizes()
    gates = (region(layout, "poly") & region(layout, "diff")) - region(layout, "nwell")
    entries = {entry["devices"]: entry for entry in cell_module.islands()}
    for name in cell_module.NFET_SINGLES:
        entry = entries[(name,)]
        box = kdb.Region(kdb.Box(*(um(value) for value in entry["box"])))
        assert (gates & box).count() == sized["singles"][name]["fingers"], name
        assert entry["net"] == "VSS", name
    mx, mkn = (entries[(name,)]["box"] for name in ("MX", "MKN"))
    assert mx[1] == mkn[1]
    assert 0 < mkn[0] - mx[2] <= cell_module.ISLAND_GAP


def test_mx_and_mkn_have_their_body_on_vss():
    devices = schematic_devices(SCHEMATIC)
    for name, nets in cell_module.NFET_SINGLES.items():
        assert tuple(devices[name][0]) == (*nets, "VSS"), name


def test_bias_mirror_nets_follow_the_schematic():
    devices = schematic_devices(SCHEMATIC)
    group, _, drains, gate, source = cell_module.MIRRORS["bias"]
    for name, drain in zip(group, drains):
        assert devices[name][0] == [drain, gate, source, "VSS"], name


def test_every_translinear_device_has_its_body_on_its_source():
    devices = schematic_devices(SCHEMATIC)
    for name in cell_module.TRANSLINEAR:
        drain, gate, source, body = devices[name][0]
        assert body == source == cell_module.TRANSLINEAR[name][2], name


def test_cascode_bodies_are_on_vdd():
    devices = schematic_devices(SCHEMATIC)
    for name, (_, _, source, tapped) in cell_module.SINGLES.items():
        nets = devices[name][0]
        assert nets[3] == "VDD", name
        assert tapped == (source != "VDD"), name


def test_pfets_sit_in_the_deep_n_well(layout):
    pfet_gates = (region(layout, "poly") & region(layout, "diff")) & region(layout, "nwell")
    assert not pfet_gates.is_empty()
    assert (pfet_gates - region(layout, "dnwell")).is_empty()


def test_capacitors_sit_outside_the_deep_n_well_inside_the_guard_ring(layout):
    capm = region(layout, "capm")
    assert not capm.is_empty()
    assert (capm & region(layout, "dnwell")).is_empty()


def test_capacitor_units_take_the_sizing_side(layout):
    side, _ = sized_capacitors()
    units = region(layout, "capm")
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in units.each())} == {(um(side), um(side))}


def test_capacitors_sit_over_no_device_layer(layout):
    capm = region(layout, "capm")
    for name in ("nwell", "diff", "tap", "poly", "li", "met1"):
        assert (capm & region(layout, name)).is_empty(), name


# other sizes
def changed(changes):
    cells = copy.deepcopy(load())
    for names, values in changes.items():
        for name in names:
            cells["lowpass2"][name].update(values)
    return cells


@pytest.mark.parametrize("changes, capacitors", [
    ({("MD1", "MD2"): {"w": 8.0, "l": 8.0, "fingers": 4}}, (13.205, [8, 39])),
    ({("MPC0",): {"units": 4}, ("MPC1",): {"units": 8}, ("MNC0", "MNC1"): {"units": 8}}, (20.0, [4, 16])),
    ({("MU", "ML2", "MC", "MA", "ML1"): {"w": 10.0, "l": 1.0, "fingers": 3}, ("MK0", "MK1", "MK2"): {"fingers": 4}}, (15.785, [6, 23])),
])
def test_generator_draws_other_sizes(changes, capacitors):
    cells = changed(changes)
    drawn = cell_module.lowpass2(cells=cells, capacitors=capacitors)
    assert drawn.cell.name == "lowpass2"
    assert len(cell_module.islands(cells)) == len(cell_module.TRANSLINEAR) + len(cell_module.NFET_SINGLES) + 2


# router
def blocked_router(blocks):
    cell = gdstk.Cell("router")
    channel = cell_module.Channel(["A", "B"])
    channel.bottom = 10.0
    router = cell_module.Router(cell, [channel])
    for x in blocks:
        router.riser("B", x, 5.0, channel.level("B"), join=[channel])
    return router, channel


@pytest.mark.parametrize("block, expected", [(2.1, 1.64), (1.9, 2.36)])
def test_branch_moves_to_the_nearest_free_place(block, expected):
    router, channel = blocked_router([block])
    assert router.branch("A", channel, (0.0, 4.0, 4.0, 4.3), 2.0) == expected


def test_branch_on_a_blocked_pin_fails():
    router, channel = blocked_router([0.6, 1.2])
    with pytest.raises(ValueError, match="no free place"):
        router.branch("A", channel, (0.5, 4.0, 1.5, 4.3))


def test_riser_meeting_a_track_in_a_channel_fails():
    router, channel = blocked_router([])
    with pytest.raises(ValueError, match="too near a channel"):
        router.riser("A", 1.0, 5.0, channel.level("A"), join=[channel], taps=[channel.bottom - 0.2])


@pytest.mark.parametrize("block, expected", [(2.1, 1.615), (1.9, 2.385)])
def test_bridge_keeps_its_via2_pads_clear(block, expected):
    router, channel = blocked_router([block])
    assert router.bridge("A", channel, (0.0, 4.0, 4.0, 4.3), 2.0) == expected


# separation of IN from OUT
METALS = ("met1", "met2", "met3", "met4")
CUTS = {"via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}

# IN and OUT keep at least this far apart on the same or adjacent metals
SEPARATION = 1.4


def net_shapes(layout, names):
    """Each metal's shapes of the nets that carry the given labels."""
    def present(name):
        return layout.find_layer(*tech.layer(name)) is not None

    metals = [metal for metal in METALS if present(metal)]
    cuts = {cut: pair for cut, pair in CUTS.items() if present(cut)}
    labels = {f"{metal}_label": metal for metal in metals if present(f"{metal}_label")}
    nets = Nets(layout, metals, cuts, labels)
    shapes = {}
    for index, (metal, _, piece) in enumerate(nets.pieces):
        for name in nets.names.get(nets._find(index), ()):
            if name in names:
                shapes.setdefault(name, {}).setdefault(metal, kdb.Region()).insert(piece)
    missing = [name for name in names if name not in shapes]
    if missing:
        raise TraceError(f"no metal carries {', '.join(missing)}")
    return shapes


def closer_than(layout, first, second, least):
    """Each pair of the same or adjacent metals on which two nets come closer than least um, with their least distance."""
    shapes = net_shapes(layout, (first, second))
    found = []
    for one, near in enumerate(METALS):
        for other, far in enumerate(METALS):
            if abs(one - other) > 1 or near not in shapes[first] or far not in shapes[second]:
                continue
            ours, theirs = shapes[first][near], shapes[second][far]
            if not ours.interacting(theirs).is_empty():
                found.append((near, far, 0.0))
                continue
            pairs = ours.separation_check(theirs, um(least), False, kdb.Metrics.Euclidian)
            if not pairs.is_empty():
                found.append((near, far, min(pair.distance() for pair in pairs.each()) / 1000))
    return found


def wires(folder, *drawn):
    """A layout of labelled wires, each given as its net, metal and box."""
    cell = gdstk.Cell("wires")
    for net, metal, box in drawn:
        rect(cell, metal, *box)
        label(cell, metal, net, box)
    path = folder / "wires.gds"
    write_gds(cell, path)
    return read(path)


IN_WIRE = ("IN", "met2", (0.0, 0.0, 10.0, 0.3))


def test_in_keeps_its_separation_from_out(layout):
    assert closer_than(layout, "IN", "OUT", SEPARATION) == []


def test_vss_runs_below_the_whole_in_trunk(layout):
    shapes = net_shapes(layout, ("IN", "VSS"))
    trunk = max((polygon.bbox() for polygon in shapes["IN"]["met1"].each()), key=lambda box: box.width())
    middle = trunk.center().y - um(cell_module.PITCH)
    strip = kdb.Region(kdb.Box(trunk.left, middle - um(0.1), trunk.right, middle + um(0.1)))
    assert trunk.width() > um(100)
    assert (strip - shapes["VSS"]["met1"]).is_empty()


def test_in_crosses_out_on_met3_only(layout):
    shapes = net_shapes(layout, ("IN", "OUT"))
    assert "met3" in shapes["IN"]
    assert not (shapes["IN"]["met3"] & shapes["OUT"]["met1"]).is_empty()


@pytest.mark.parametrize("metal, gap, expected", [
    ("met2", 1.395, [("met2", "met2", 1.395)]),
    ("met2", 1.4, []),
    ("met1", 1.395, [("met2", "met1", 1.395)]),
    ("met1", 1.4, []),
    ("met3", 1.395, [("met2", "met3", 1.395)]),
    ("met4", 1.395, []),
])
def test_separation_past_its_limit(metal, gap, expected, tmp_path):
    layout = wires(tmp_path, IN_WIRE, ("OUT", metal, (0.0, 0.3 + gap, 10.0, 0.6 + gap)))
    assert closer_than(layout, "IN", "OUT", SEPARATION) == expected


def test_distance_across_a_corner_is_euclidean(tmp_path):
    layout = wires(tmp_path, IN_WIRE, ("OUT", "met1", (10.9, 1.5, 20.0, 1.8)))
    assert closer_than(layout, "IN", "OUT", 2.0) == [("met2", "met1", 1.5)]


@pytest.mark.parametrize("metal, expected", [
    ("met1", [("met2", "met1", 0.0)]),
    ("met3", [("met2", "met3", 0.0)]),
    ("met4", []),
])
def test_crossing_counts_on_adjacent_metals_only(metal, expected, tmp_path):
    layout = wires(tmp_path, IN_WIRE, ("OUT", metal, (4.0, -5.0, 4.3, 5.0)))
    assert closer_than(layout, "IN", "OUT", SEPARATION) == expected


@pytest.mark.parametrize("gaps", [(1.2, 1.3), (1.3, 1.2)])
def test_separation_takes_the_nearer_wire(gaps, tmp_path):
    outs = [("OUT", "met2", (20.0 * index, 0.3 + gap, 20.0 * index + 10.0, 0.6 + gap)) for index, gap in enumerate(gaps)]
    layout = wires(tmp_path, ("IN", "met2", (0.0, 0.0, 30.0, 0.3)), *outs)
    assert closer_than(layout, "IN", "OUT", SEPARATION) == [("met2", "met2", 1.2)]


def test_separation_without_an_out_label_fails(tmp_path):
    layout = wires(tmp_path, IN_WIRE, ("VSS", "met1", (0.0, 2.0, 10.0, 2.3)))
    with pytest.raises(TraceError, match="no metal carries OUT"):
        closer_than(layout, "IN", "OUT", SEPARATION)


def test_separation_with_a_label_off_metal_fails(tmp_path):
    layout = wires(tmp_path, IN_WIRE, ("OUT", "met1", (0.0, 2.0, 10.0, 2.3)))
    stray = kdb.Text("OUT", kdb.Trans(kdb.Point(um(5.0), um(5.0))))
    layout.top_cell().shapes(layout.find_layer(*tech.layer("met1_label"))).insert(stray)
    with pytest.raises(TraceError, match="lies on no met1"):
        closer_than(layout, "IN", "OUT", SEPARATION)


# rings
def test_cell_passes_the_ring_check(gds):
    result = subprocess.run([sys.executable, str(ROOT / "rules" / "rings.py"), str(gds)], capture_output=True, text=True)
    assert result.stdout.strip() == "lowpass2: pass", result.stdout + result.stderr
    assert result.returncode == 0


def test_wrong_kit_fails():
    with pytest.raises(tech.TechError, match="nokit"):
        cell_module.lowpass2(kit="nokit")
