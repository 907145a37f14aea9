import klayout.db as kdb
import pytest

from rastercells import tech
from rastercells.primitives import matched_pair as module
from rastercells.primitives.matched_pair import cell_name, footprint, island, matched_pair

from layouts import fingers_by_net, island_holds, metal_nets, region, um, wiring_misses, written

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# device, w, l, fingers, units, rows
TRACED = {
    "nfet half units": (NFET, 10, 1, 2, 1, 1),
    "pfet two rows": (PFET, 3, 0.5, 1, 2, 2),
    "three rows with spares": (NFET, 2, 1, 2, 1, 3),
}


def plan(device, w, l, fingers, units, rows):
    return module._array(device, w, l, fingers, units, rows)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def met1_net(layout, point):
    metal = region(layout, "met1")
    probe = kdb.Region(kdb.Box(um(point[0]) - 1, um(point[1]) - 1, um(point[0]) + 1, um(point[1]) + 1))
    return metal.interacting(probe)


# unit placement
@pytest.mark.parametrize("fingers, units, rows, grid, halves", [
    (2, 1, 1, ((0, 1, 1, 0),), True),
    (1, 2, 1, ((0, 1, 1, 0),), False),
    (1, 4, 1, ((0, 1, 1, 0, 0, 1, 1, 0),), False),
    (1, 2, 2, ((0, 1), (1, 0)), False),
    (4, 1, 2, ((0, 1), (1, 0)), True),
    (2, 3, 1, ((0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0),), True),
    (2, 1, 3, ((None, 0), (1, 1), (0, None)), True),
    (1, 4, 3, ((0, 1, 1), (0, None, 0), (1, 1, 0)), False),
])
def test_pair_is_interdigitated_a_b_b_a_with_half_units_where_needed(fingers, units, rows, grid, halves):
    placement = plan(NFET, 2, 1, fingers, units, rows).placement
    assert placement.grid == grid
    assert placement.halves == halves
    assert placement.fingers == (fingers // 2 if halves else fingers)


@pytest.mark.parametrize("fingers, units, rows", [(2, 1, 1), (1, 2, 2), (2, 3, 2), (1, 6, 3)])
def test_each_device_is_point_symmetric_with_its_centroid_at_the_centre(fingers, units, rows):
    array = plan(PFET, 2, 1, fingers, units, rows)
    grid = array.placement.grid
    for row, slots in enumerate(grid):
        assert slots == tuple(reversed(grid[len(grid) - 1 - row]))
    xs = [x for x, _, _ in array.units]
    ys = [y for _, y, _ in array.units]
    middle = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for device in (0, 1):
        places = [(x, y) for x, y, slot in array.units if slot == device]
        assert len(places) == units * (2 if array.placement.halves else 1)
        assert (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places)) == pytest.approx(middle)


# drawn layout
@pytest.fixture(scope="module")
def drawn_layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matched_pair")
    result = {}
    for key, arguments in {"nfet": (NFET, 10, 1, 2, 1, 1), "pfet": (PFET, 3, 0.5, 1, 2, 2)}.items():
        device, w, l, fingers, units, rows = arguments
        drawn = matched_pair(device, w, l, fingers=fingers, units=units, rows=rows)
        result[key] = (arguments, drawn, written(drawn, folder))
    return result


@pytest.mark.parametrize("key", ["nfet", "pfet"])
def test_every_row_has_a_shorted_dummy_at_both_ends(drawn_layouts, key):
    arguments, drawn, layout = drawn_layouts[key]
    array = plan(*arguments)
    source = met1_net(layout, centre(drawn.pin("S")))
    gate = array.unit.drawn.pin("G")
    for row in sorted({y for _, y, _ in array.units}):
        units = sorted((x, slot) for x, y, slot in array.units if y == row)
        assert units[0][1] is None and units[-1][1] is None
        for x, slot in units:
            pad = centre((x + gate[0], row + gate[1], x + gate[2], row + gate[3]))
            assert (source & met1_net(layout, pad)).is_empty() == (slot is not None)


@pytest.mark.parametrize("key", ["nfet", "pfet"])
def test_footprint_holds_every_drawn_shape(drawn_layouts, key):
    (device, w, l, fingers, units, rows), drawn, _ = drawn_layouts[key]
    (x0, y0), (x1, y1) = drawn.cell.bounding_box()
    box = footprint(device, w, l, fingers=fingers, units=units, rows=rows)
    assert [um(value) for value in box] == [um(x0), um(y0), um(x1), um(y1)]


def test_island_keeps_the_well_spacings_and_holds_the_pair(drawn_layouts):
    (device, w, l, fingers, units, rows), drawn, layout = drawn_layouts["nfet"]
    assert island_holds(layout, drawn, island(device, w, l, fingers=fingers, units=units, rows=rows))


def test_island_is_only_for_the_nfet():
    with pytest.raises(tech.TechError, match="n-well"):
        island(PFET, 5, 1, fingers=2)


# traced wiring
@pytest.fixture(scope="module")
def traced_layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matched_pair_traced")
    result = {}
    for key, (device, w, l, fingers, units, rows) in TRACED.items():
        drawn = matched_pair(device, w, l, fingers=fingers, units=units, rows=rows)
        result[key] = (drawn, plan(device, w, l, fingers, units, rows), metal_nets(written(drawn, folder)))
    return result


@pytest.mark.parametrize("key", TRACED)
def test_each_unit_lies_on_its_devices_nets_and_each_dummy_on_s(traced_layouts, key):
    drawn, array, nets = traced_layouts[key]
    assert wiring_misses(drawn, array, nets) == []


@pytest.mark.parametrize("key", TRACED)
def test_drawn_fingers_of_each_side_are_the_netlist_m(traced_layouts, key):
    drawn_fingers, wanted = fingers_by_net(*traced_layouts[key])
    assert drawn_fingers == wanted


@pytest.mark.parametrize("key", TRACED)
def test_each_port_label_names_a_net_of_its_own(traced_layouts, key):
    _, _, nets = traced_layouts[key]
    assert nets.shorts() == []
    assert sorted(name for names in nets.names.values() for name in names) == sorted(module.PORTS)


# netlist and ports
@pytest.mark.parametrize("device, fingers, units", [(NFET, 2, 1), (PFET, 1, 2), (NFET, 4, 3)])
def test_netlist_gives_two_equal_devices_on_a_common_source(device, fingers, units):
    drawn = matched_pair(device, 2, 1, fingers=fingers, units=units)
    assert drawn.netlist.ports == ["D1", "G1", "D2", "G2", "S"]
    assert drawn.netlist.instances == [
        ("M1", tech.DEVICES[device]["model"], ["D1", "G1", "S", "S"], {"W": 2, "L": 1, "m": fingers * units}),
        ("M2", tech.DEVICES[device]["model"], ["D2", "G2", "S", "S"], {"W": 2, "L": 1, "m": fingers * units}),
    ]
    assert drawn.netlist.name == drawn.cell.name == cell_name(device, 2, 1, fingers, units)


@pytest.mark.parametrize("key", ["nfet", "pfet"])
def test_every_port_is_labelled_on_its_metal(drawn_layouts, key):
    _, drawn, layout = drawn_layouts[key]
    texts = {}
    index = layout.find_layer(*tech.layer("met1_label"))
    for text in kdb.Texts(layout.top_cell().begin_shapes_rec(index)).each():
        texts[text.string] = text.position()
    assert sorted(texts) == sorted(module.PORTS)
    for port in module.PORTS:
        for layer_name, box in drawn.pins[port]:
            assert (kdb.Region(kdb.Box(*(um(value) for value in box))) - region(layout, layer_name)).is_empty()
        assert kdb.Box(*(um(value) for value in drawn.pins[port][0][1])).contains(texts[port])


def test_cell_names_encode_the_arguments():
    assert cell_name(NFET, 10, 1, 2, 1) == "matched_pair_nfet_g5v0d10v5_w10_l1_f2_u1"
    assert cell_name(PFET, 5, 0.5, 1, 2, 2) == "matched_pair_pfet_g5v0d10v5_w5_l0p5_f1_u2_rows2"


# argument checks
@pytest.mark.parametrize("keywords, match", [
    ({"w": 0.415}, r"^w = .* minimum of 0.42 um"),
    ({"l": 0.495}, r"^l = .* minimum of 0.5 um"),
    ({"fingers": 0}, r"^fingers = 0 "),
    ({"units": 0}, r"^units = 0 is not a whole number"),
    ({"units": 1.5}, r"^units = 1.5 is not a whole number"),
    ({"rows": 0}, r"^rows = 0 is not a whole number"),
    ({"rows": 2.5}, r"^rows = 2.5 is not a whole number"),
    ({"rows": 5}, r"^rows = 5 is more than the 4 half units of the grid$"),
    ({"fingers": 1, "units": 4, "rows": 7},
     r"^rows = 7 leaves 2 rows of the grid with dummies only; every row holds a unit with rows = 1 to 5 or 8$"),
    ({"body": "tap"}, r"^body = 'tap' is not supported"),
    ({"kit": "nokit"}, r"^kit 'nokit' is not supported"),
])
def test_argument_just_past_its_limit_fails(keywords, match):
    arguments = {"device": NFET, "w": 2, "l": 1, "fingers": 2, "units": 1, **keywords}
    with pytest.raises(tech.TechError, match=match):
        matched_pair(**arguments)
    with pytest.raises(tech.TechError, match=match):
        footprint(**arguments)


def test_arguments_at_their_limits_pass():
    matched_pair(NFET, 0.42, 0.5, fingers=2, units=1, rows=4)
    matched_pair(PFET, 0.42, 0.5, fingers=1, units=2, rows=1)
    matched_pair(NFET, 2, 1, fingers=1, units=4, rows=5)
    matched_pair(NFET, 2, 1, fingers=1, units=4, rows=8)


def test_odd_units_of_odd_fingers_fail_and_say_what_would_work():
    with pytest.raises(tech.TechError, match=r"units = 3 with fingers = 1 .* use an even number of units such as 4, or an even number of fingers"):
        matched_pair(NFET, 2, 1, fingers=1, units=3)
