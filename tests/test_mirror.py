import gdstk
import klayout.db as kdb
import pytest

from rastercells import tech
from rastercells.draw import label, rect, write_gds
from rastercells.primitives import mirror as module
from rastercells.primitives.mirror import cell_name, footprint, island, mirror

from layouts import Nets, TraceError, fingers_by_net, island_holds, metal_nets, region, um, wiring_misses, written

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# device, w, l, ratios, fingers, rows, halves
PLACEMENTS = [
    (NFET, 5, 1, (1, 1), 2, None, True),
    (PFET, 5, 2, (1, 4), 2, None, True),
    (PFET, 5, 2, (1, 4), 2, 2, True),
    (PFET, 5, 2, (1, 4), 2, 3, False),
    (NFET, 5, 1, (1, 2), 2, None, False),
    (NFET, 2, 1, (16, 1, 2), 4, None, True),
    (NFET, 2, 1, (16, 1, 2), 4, 7, False),
    (PFET, 2, 1, (1, 1, 1), 4, None, True),
    (NFET, 2, 1, (1, 3), 2, None, True),
    (NFET, 2, 1, (1, 6), 2, 5, True),
    (NFET, 2, 1, (2, 2), 1, None, False),
    (PFET, 1, 0.5, (2, 2, 3), 1, 3, False),
]

# device, w, l, ratios, fingers, rows, diode
TRACED = {
    "1x1 half units": (NFET, 5, 1, (1, 1), 2, None, True),
    "1x4 half units": (PFET, 5, 2, (1, 4), 2, None, True),
    "1x4 whole units": (NFET, 5, 1, (1, 4), 2, 3, True),
    "three devices": (NFET, 2, 1, (16, 1, 2), 4, 5, True),
    "gate port": (NFET, 2, 1, (1, 2), 2, None, False),
}


def plan(device, w, l, ratios, fingers, rows, diode=True):
    return module._array(device, w, l, ratios, fingers, rows, diode)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def sides(box):
    """Area and aspect of a box."""
    width, height = box[2] - box[0], box[3] - box[1]
    return width * height, max(width, height) / min(width, height)


def candidates(device, w, l, ratios, fingers):
    """Half units, rows and sides of every array that the row search may take.

    Whole units take every number of rows, and odd rows only where a count is
    odd. Half units take every number of rows where a count is odd and the
    fingers are even. A grid with a row of dummies only is left out.
    """
    odd = [index for index, ratio in enumerate(ratios) if ratio % 2]
    splits = []
    if len(odd) <= 1:
        splits.append((False, list(ratios), fingers, odd[0] if odd else None))
    if odd and fingers % 2 == 0:
        splits.append((True, [2 * ratio for ratio in ratios], fingers // 2, None))
    found = []
    for halves, counts, unit_fingers, centre in splits:
        unit = module.Unit(device, w, l, unit_fingers)
        for rows in range(1, sum(counts) + 1):
            if centre is not None and rows % 2 == 0:
                continue
            grid = module.place(counts, rows, centre)
            if any(all(slot is None for slot in row) for row in grid):
                continue
            array = module.Array(unit, module.Placement(grid, unit_fingers, halves), module._nets(ratios, True))
            found.append((halves, rows, sides(array.footprint())))
    return found


def met1_net(layout, point):
    """The merged met1 polygon under a point, as a region."""
    metal = region(layout, "met1")
    probe = kdb.Region(kdb.Box(um(point[0]) - 1, um(point[1]) - 1, um(point[0]) + 1, um(point[1]) + 1))
    return metal.interacting(probe)


# unit placement
@pytest.mark.parametrize("device, w, l, ratios, fingers, rows, halves", PLACEMENTS)
def test_each_device_is_point_symmetric_about_the_grid_centre(device, w, l, ratios, fingers, rows, halves):
    grid = plan(device, w, l, ratios, fingers, rows).placement.grid
    count = len(grid)
    columns = len(grid[0])
    for row in range(count):
        for column in range(columns):
            assert grid[row][column] == grid[count - 1 - row][columns - 1 - column]


@pytest.mark.parametrize("device, w, l, ratios, fingers, rows, halves", PLACEMENTS)
def test_each_device_has_its_units_and_its_centroid_at_the_centre(device, w, l, ratios, fingers, rows, halves):
    array = plan(device, w, l, ratios, fingers, rows)
    places = {index: [] for index in range(len(ratios))}
    for x, y, slot in array.units:
        if slot is not None:
            places[slot].append((x, y))
    units = [x for x, _, _ in array.units]
    rows_y = [y for _, y, _ in array.units]
    middle = ((min(units) + max(units)) / 2, (min(rows_y) + max(rows_y)) / 2)
    for index, ratio in enumerate(ratios):
        assert len(places[index]) == ratio * (2 if halves else 1)
        x = sum(point[0] for point in places[index]) / len(places[index])
        y = sum(point[1] for point in places[index]) / len(places[index])
        assert (x, y) == pytest.approx(middle)


@pytest.mark.parametrize("device, w, l, ratios, fingers, rows, halves", PLACEMENTS)
def test_half_units_appear_exactly_when_needed(device, w, l, ratios, fingers, rows, halves):
    placement = plan(device, w, l, ratios, fingers, rows).placement
    assert placement.halves == halves
    assert placement.fingers == (fingers // 2 if halves else fingers)


def test_units_interleave():
    assert plan(NFET, 2, 1, (1, 1), 2, 1).placement.grid == ((0, 1, 1, 0),)
    assert plan(NFET, 2, 1, (1, 1), 2, 2).placement.grid == ((0, 1), (1, 0))
    assert plan(NFET, 2, 1, (2, 2), 1, 1).placement.grid == ((0, 1, 1, 0),)
    grid = plan(NFET, 2, 1, (16, 1, 2), 4, 7).placement.grid
    assert grid[3] == (0, 1, 0)
    assert grid[0] == (None, 0, 0) and grid[6] == (0, 0, None)
    assert [row.count(2) for row in grid] == [0, 1, 0, 0, 0, 1, 0]


def test_spares_are_dummies_in_symmetric_pairs():
    grid = plan(NFET, 2, 1, (6, 1), 1, 3).placement.grid
    spares = [(row, column) for row, slots in enumerate(grid) for column, slot in enumerate(slots) if slot is None]
    assert spares == [(0, 0), (2, 2)]


@pytest.mark.parametrize("device, w, l, ratios, fingers, halves, rows", [
    (PFET, 5, 2, (1, 4), 2, True, 2),
    (NFET, 5, 1, (1, 2), 2, False, 1),
    (NFET, 8, 8, (16, 1, 2), 4, True, 6),
])
def test_default_rows_give_the_least_area_of_every_candidate(device, w, l, ratios, fingers, halves, rows):
    best = plan(device, w, l, ratios, fingers, None)
    area, aspect = sides(best.footprint())
    assert aspect <= module.ASPECT_MOST
    others = candidates(device, w, l, ratios, fingers)
    assert {other_halves for other_halves, _, _ in others} == {False, True}
    for _, _, (other_area, other_aspect) in others:
        if other_aspect <= module.ASPECT_MOST:
            assert area <= other_area + 1e-6
    assert (best.placement.halves, best.placement.rows) == (halves, rows)


def test_without_a_candidate_within_the_aspect_the_squarest_is_taken():
    best = plan(NFET, 0.42, 20, (1, 2), 1, None)
    aspects = [aspect for _, _, (_, aspect) in candidates(NFET, 0.42, 20, (1, 2), 1)]
    assert min(aspects) > module.ASPECT_MOST
    assert sides(best.footprint())[1] == pytest.approx(min(aspects))


# drawn layout
@pytest.fixture(scope="module")
def drawn_layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    result = {}
    for key, arguments in {
        "nfet": (NFET, 5, 1, (1, 4), 2, 3),
        "pfet": (PFET, 2, 1, (1, 1, 1), 2, None),
    }.items():
        device, w, l, ratios, fingers, rows = arguments
        drawn = mirror(device, w, l, ratios, fingers=fingers, rows=rows)
        result[key] = (arguments, drawn, written(drawn, folder))
    return result


@pytest.mark.parametrize("key", ["nfet", "pfet"])
def test_every_row_has_a_shorted_dummy_at_both_ends(drawn_layouts, key):
    (device, w, l, ratios, fingers, rows), drawn, layout = drawn_layouts[key]
    array = plan(device, w, l, ratios, fingers, rows)
    source = met1_net(layout, centre(drawn.pin("S")))
    gate = array.unit.drawn.pin("G")
    drain = array.unit.drawn.pin("D")
    for row in sorted({y for _, y, _ in array.units}):
        units = sorted((x, slot) for x, y, slot in array.units if y == row)
        assert len(units) == array.placement.columns + 2
        for x, slot in units:
            pads = [centre((x + box[0], row + box[1], x + box[2], row + box[3])) for box in (gate, drain)]
            tied = [not (source & met1_net(layout, pad)).is_empty() for pad in pads]
            assert tied == [slot is None, slot is None]
        assert units[0][1] is None and units[-1][1] is None


@pytest.mark.parametrize("key", ["nfet", "pfet"])
def test_drawn_gates_are_the_units_and_dummies(drawn_layouts, key):
    (device, w, l, ratios, fingers, rows), _, layout = drawn_layouts[key]
    array = plan(device, w, l, ratios, fingers, rows)
    gates = (region(layout, "poly", merged=False) & region(layout, "diff", merged=False)).merged()
    assert gates.count() == len(array.units) * array.placement.fingers


def test_pfet_array_sits_in_one_well_under_one_marker(drawn_layouts):
    _, _, layout = drawn_layouts["pfet"]
    well = region(layout, "nwell")
    assert well.count() == 1
    assert region(layout, "hvi").count() == 1
    assert (well - region(layout, "hvi")).is_empty()
    assert (region(layout, "diff").sized(um(tech.HV_NWELL_PDIFF_ENCLOSURE)) - well).is_empty()


def test_nfet_array_has_one_marker_and_no_well(drawn_layouts):
    _, _, layout = drawn_layouts["nfet"]
    assert region(layout, "hvi").count() == 1
    assert region(layout, "nwell").is_empty()


def test_units_keep_the_implant_spacing(drawn_layouts):
    _, _, layout = drawn_layouts["nfet"]
    for implant in ("nsdm", "psdm"):
        shapes = region(layout, implant)
        assert shapes.space_check(um(tech.IMPLANT_SPACING)).is_empty()


@pytest.mark.parametrize("key", ["nfet", "pfet"])
def test_footprint_holds_every_drawn_shape(drawn_layouts, key):
    (device, w, l, ratios, fingers, rows), drawn, _ = drawn_layouts[key]
    (x0, y0), (x1, y1) = drawn.cell.bounding_box()
    box = footprint(device, w, l, ratios, fingers=fingers, rows=rows)
    assert [um(value) for value in box] == [um(x0), um(y0), um(x1), um(y1)]


def test_island_keeps_the_well_spacings_and_holds_the_mirror(drawn_layouts):
    (device, w, l, ratios, fingers, rows), drawn, layout = drawn_layouts["nfet"]
    assert island_holds(layout, drawn, island(device, w, l, ratios, fingers=fingers, rows=rows))


def test_island_is_only_for_the_nfet():
    with pytest.raises(tech.TechError, match="n-well"):
        island(PFET, 5, 1, (1, 1), fingers=2)


# traced wiring
@pytest.fixture(scope="module")
def traced_layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_traced")
    result = {}
    for key, (device, w, l, ratios, fingers, rows, diode) in TRACED.items():
        drawn = mirror(device, w, l, ratios, fingers=fingers, rows=rows, diode=diode)
        array = module._array(device, w, l, ratios, fingers, rows, diode)
        result[key] = (drawn, array, metal_nets(written(drawn, folder)))
    return result


@pytest.mark.parametrize("key", TRACED)
def test_each_unit_lies_on_its_devices_nets_and_each_dummy_on_s(traced_layouts, key):
    drawn, array, nets = traced_layouts[key]
    assert wiring_misses(drawn, array, nets) == []


@pytest.mark.parametrize("key", TRACED)
def test_drawn_fingers_on_each_drain_and_gate_are_the_netlist_m(traced_layouts, key):
    drawn_fingers, wanted = fingers_by_net(*traced_layouts[key])
    assert drawn_fingers == wanted


@pytest.mark.parametrize("key", TRACED)
def test_each_port_label_names_a_net_of_its_own(traced_layouts, key):
    drawn, _, nets = traced_layouts[key]
    assert nets.shorts() == []
    assert sorted(name for names in nets.names.values() for name in names) == sorted(drawn.netlist.ports)


# metal tracer
def bridge(folder, right_via, labels=(("A", (0, 0, 1, 1)),), layers=("met1", "via", "met2")):
    """Two met1 pads under one met2 bar, the left pad joined by a via and the right by a via at right_via."""
    cell = gdstk.Cell("bridge")
    shapes = {
        "met1": [(0, 0, 1, 1), (3, 0, 4, 1)],
        "met2": [(0, 0, 4, 1)],
        "via": [(0.4, 0.4, 0.6, 0.6), (right_via, 0.4, right_via + 0.2, 0.6)],
    }
    for layer_name in layers:
        for box in shapes[layer_name]:
            rect(cell, layer_name, *box)
    for text, box in labels:
        label(cell, "met1", text, box)
    path = folder / "bridge.gds"
    write_gds(cell, path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


@pytest.mark.parametrize("right_via, joined", [(3.4, True), (2.805, True), (2.8, False)])
def test_tracer_joins_metal_only_where_a_cut_overlaps_it(tmp_path, right_via, joined):
    nets = metal_nets(bridge(tmp_path, right_via))
    assert nets.net("met1", (0.5, 0.5)) == {"A"}
    assert nets.net("met1", (3.5, 0.5)) == ({"A"} if joined else set())


def test_tracer_reports_labels_that_share_a_net(tmp_path):
    nets = metal_nets(bridge(tmp_path, 3.4, labels=(("A", (0, 0, 1, 1)), ("B", (3, 0, 4, 1)))))
    assert nets.shorts() == [{"A", "B"}]
    apart = metal_nets(bridge(tmp_path, 2.8, labels=(("A", (0, 0, 1, 1)), ("B", (3, 0, 4, 1)))))
    assert apart.shorts() == []
    assert apart.net("met1", (3.5, 0.5)) == {"B"}


def test_tracer_refuses_a_missing_layer_a_stray_label_and_a_point_off_metal(tmp_path):
    with pytest.raises(TraceError, match="no via layer"):
        metal_nets(bridge(tmp_path, 3.4, layers=("met1", "met2")))
    with pytest.raises(TraceError, match="label A .* lies on no met1"):
        metal_nets(bridge(tmp_path, 3.4, labels=(("A", (1.5, 0, 2.5, 1)),)))
    nets = metal_nets(bridge(tmp_path, 3.4))
    with pytest.raises(TraceError, match="no met1 holds"):
        nets.net("met1", (2, 0.5))
    with pytest.raises(TraceError, match="no met2_label layer"):
        Nets(bridge(tmp_path, 3.4), ["met1", "met2"], {"via": ("met1", "met2")}, {"met2_label": "met2"})


# netlist and ports
@pytest.mark.parametrize("device, ratios, fingers", [(NFET, (1, 1), 2), (PFET, (1, 4), 2), (NFET, (16, 1, 2), 4)])
def test_netlist_w_l_and_m_give_the_ratios(device, ratios, fingers):
    drawn = mirror(device, 2, 1, ratios, fingers=fingers)
    instances = drawn.netlist.instances
    assert len(instances) == len(ratios)
    for index, (name, model, nets, params) in enumerate(instances):
        assert model == tech.DEVICES[device]["model"]
        assert nets == [f"D{index + 1}", "D1", "S", "S"]
        assert params == {"W": 2, "L": 1, "m": ratios[index] * fingers}
    assert drawn.netlist.ports == [f"D{index}" for index in range(1, len(ratios) + 1)] + ["S"]
    assert drawn.netlist.name == drawn.cell.name == cell_name(device, 2, 1, ratios, fingers)


def test_without_diode_the_gate_is_a_port():
    drawn = mirror(NFET, 2, 1, (1, 2), fingers=2, diode=False)
    assert drawn.netlist.ports == ["D1", "D2", "G", "S"]
    assert [nets for _, _, nets, _ in drawn.netlist.instances] == [["D1", "G", "S", "S"], ["D2", "G", "S", "S"]]
    assert drawn.cell.name.endswith("_gate")


@pytest.mark.parametrize("key", ["nfet", "pfet"])
def test_every_port_is_labelled_on_its_metal(drawn_layouts, key):
    _, drawn, layout = drawn_layouts[key]
    texts = {}
    index = layout.find_layer(*tech.layer("met1_label"))
    for text in kdb.Texts(layout.top_cell().begin_shapes_rec(index)).each():
        texts[text.string] = text.position()
    assert sorted(texts) == sorted(drawn.netlist.ports)
    for port in drawn.netlist.ports:
        pins = drawn.pins[port]
        assert {layer_name for layer_name, _ in pins} <= {"met1", "met2"}
        for layer_name, box in pins:
            shape = kdb.Region(kdb.Box(*(um(value) for value in box)))
            assert (shape - region(layout, layer_name)).is_empty()
        assert kdb.Box(*(um(value) for value in pins[0][1])).contains(texts[port])


def test_cell_names_encode_the_arguments():
    assert cell_name(NFET, 5, 1, (1, 4), 2) == "mirror_nfet_g5v0d10v5_w5_l1_f2_1x4"
    assert cell_name(PFET, 8, 0.5, (16, 1, 2), 4, rows=3, diode=False) == "mirror_pfet_g5v0d10v5_w8_l0p5_f4_16x1x2_rows3_gate"


# argument checks
@pytest.mark.parametrize("arguments, keywords, match", [
    ((NFET, 0.415, 1, (1, 1)), {"fingers": 2}, r"^w = .* minimum of 0.42 um"),
    ((PFET, 5, 0.495, (1, 1)), {"fingers": 2}, r"^l = .* minimum of 0.5 um"),
    ((NFET, 5, 1, (2, 2)), {"fingers": 0}, r"^fingers = 0 "),
    ((NFET, 5, 1, (2, 0)), {}, r"^ratios\[1\] = 0 is not a whole number"),
    ((NFET, 5, 1, (2, 1.5)), {}, r"^ratios\[1\] = 1.5 is not a whole number"),
    ((NFET, 5, 1, (2,)), {}, r"^ratios = \(2\) gives 1 of the at least 2 devices"),
    ((NFET, 5, 1, "22"), {}, r"^ratios = '22' is not a sequence"),
    ((NFET, 5, 1, (2, 2)), {"rows": 0}, r"^rows = 0 is not a whole number"),
    ((NFET, 5, 1, (2, 2)), {"rows": 1.5}, r"^rows = 1.5 is not a whole number"),
    ((NFET, 5, 1, (1, 1)), {"fingers": 2, "rows": 5}, r"^rows = 5 is more than the 4 half units of the grid$"),
    ((NFET, 5, 1, (1, 4)), {"fingers": 1, "rows": 7}, r"^rows = 7 is more than the 5 units of the grid$"),
    ((NFET, 5, 1, (1, 6)), {"rows": 5},
     r"^rows = 5 leaves 2 rows of the grid with dummies only; every row holds a unit with rows = 1, 3 or 7$"),
    ((NFET, 5, 1, (1, 4)), {"fingers": 2, "rows": 7},
     r"^rows = 7 leaves 2 rows of the grid with dummies only; every row holds a unit with rows = 1 to 6 or 10$"),
    ((NFET, 5, 1, (2, 2)), {"diode": "yes"}, r"^diode = 'yes'"),
    ((NFET, 5, 1, (2, 2)), {"body": "tap"}, r"^body = 'tap' is not supported"),
    ((NFET, 5, 1, (2, 2)), {"kit": "nokit"}, r"^kit 'nokit' is not supported"),
])
def test_argument_just_past_its_limit_fails(arguments, keywords, match):
    with pytest.raises(tech.TechError, match=match):
        mirror(*arguments, **keywords)
    with pytest.raises(tech.TechError, match=match):
        footprint(*arguments, **keywords)


def test_arguments_at_their_limits_pass():
    mirror(NFET, 0.42, 0.5, (1, 2), fingers=1)
    mirror(NFET, 5, 1, (1, 1), fingers=2, rows=4)
    mirror(PFET, 5, 1, (1, 1), fingers=2, rows=1)
    mirror(NFET, 5, 1, (1, 4), fingers=1, rows=5)
    mirror(NFET, 5, 1, (1, 6), rows=3)
    mirror(NFET, 5, 1, (1, 6), rows=7)
    mirror(NFET, 5, 1, (1, 4), fingers=2, rows=6)


@pytest.mark.parametrize("ratios, fingers, rows, match", [
    ((1, 1), 1, None, r"ratios \(1, 1\) with fingers = 1 .* 2 odd counts.* use even counts such as \(2, 2\)"),
    ((3, 1, 2), 3, None, r"ratios \(3, 1, 2\) with fingers = 3 .* 2 odd counts.* use even counts such as \(6, 2, 4\)"),
    ((1, 4), 1, 2, r"ratios \(1, 4\) with fingers = 1 .* rows = 2; use an odd number of rows"),
])
def test_ratios_that_cannot_be_placed_fail_and_say_what_would(ratios, fingers, rows, match):
    with pytest.raises(tech.TechError, match=match) as error:
        mirror(NFET, 2, 1, ratios, fingers=fingers, rows=rows)
    assert "an even number of fingers" in str(error.value)
