import json

import klayout.db as kdb
import pytest

from rastercells import tech
from rastercells.primitives.mim_array import cell_name, footprint, grid, mim_array, placement
from rastercells.sizing import SizingError

from layouts import region, um, written

MODEL = "sky130_fd_pr__cap_mim_m3_1"

def nets(drawn, layout):
    """The capm of each top plate port, and of the dummies, from the drawn metal.

    A capm counts as joined to a piece of met4 only through a via3 inside it.
    """
    capm = region(layout, "capm", merged=False)
    metal = region(layout, "met4")
    vias = region(layout, "via3", merged=False)
    contacts = vias.inside(capm)
    ties = vias.outside(capm)

    def joined(pieces):
        return capm.interacting(contacts.interacting(pieces))

    result = {"dummies": joined(metal.interacting(ties))}
    for port, pins in drawn.pins.items():
        if port != "BOTTOM":
            spine = kdb.Region(kdb.Box(*(um(value) for value in pins[0][1])))
            result[port] = joined(metal.interacting(spine))
    return result


def centre(boxes):
    return sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes)


def texts(layout, layer_name):
    found = kdb.Texts(layout.top_cell().begin_shapes_rec(layout.find_layer(*tech.layer(layer_name))))
    return {text.string: text.position() for text in found.each()}


@pytest.fixture(scope="module")
def lowpass2(tmp_path_factory):
    drawn = mim_array(13.205, [8, 39], name="lowpass2_array")
    return drawn, written(drawn, tmp_path_factory.mktemp("lowpass2"))


# units and dummies
@pytest.mark.parametrize("side, units, drawn_units, dummies", [
    (5, 4, 16, 12),
    (13.205, [8, 39], 81, 34),
    (2, [3, 5], 25, 17),
    (3, [6, 10], 36, 20),
])
def test_units_and_dummies_drawn(tmp_path, side, units, drawn_units, dummies):
    drawn = mim_array(side, units)
    layout = written(drawn, tmp_path)
    found = nets(drawn, layout)
    assert region(layout, "capm", merged=False).count() == drawn_units
    assert found["dummies"].count() == dummies
    counts = units if isinstance(units, list) else [units]
    ports = ["TOP"] if len(counts) == 1 else ["TOP1", "TOP2"]
    assert [found[port].count() for port in ports] == counts


def test_each_unit_is_one_square_capm_of_the_side(lowpass2):
    _, layout = lowpass2
    for box in region(layout, "capm", merged=False).each():
        assert (box.bbox().width(), box.bbox().height()) == (um(13.205), um(13.205))
        assert box.is_box()


def test_the_two_top_plates_and_the_dummies_are_apart(lowpass2):
    drawn, layout = lowpass2
    found = nets(drawn, layout)
    assert (found["TOP1"] & found["TOP2"]).is_empty()
    assert (found["TOP1"] & found["dummies"]).is_empty()
    assert (found["TOP2"] & found["dummies"]).is_empty()


# common centroid
@pytest.mark.parametrize("side, units", [(13.205, [8, 39]), (3, [6, 10]), (2, [4, 12]), (2, [3, 6]), (2, [1, 2]), (2, [1, 4])])
def test_each_capacitor_centroid_is_the_array_centre(tmp_path, side, units):
    drawn = mim_array(side, units)
    layout = written(drawn, tmp_path)
    found = nets(drawn, layout)
    middle = region(layout, "capm").bbox().center()
    for port in ("TOP1", "TOP2"):
        x, y = centre([polygon.bbox() for polygon in found[port].each()])
        assert (x, y) == pytest.approx((middle.x, middle.y), abs=3), port


@pytest.mark.parametrize("units, smaller", [([3, 5], 0), ([5, 3], 1)])
def test_the_smaller_odd_count_takes_the_centre(units, smaller):
    rows = placement(units)
    assert rows[1][1] == smaller
    assert [sum(row.count(owner) for row in rows) for owner in (0, 1, None)] == [*units, 1]


def test_the_other_odd_count_shares_the_pair_nearest_the_centre(tmp_path):
    drawn = mim_array(2, [3, 5])
    layout = written(drawn, tmp_path)
    found = nets(drawn, layout)
    middle = region(layout, "capm").bbox().center()
    pitch = um(2 + tech.CAPM_SPACING)
    x, y = centre([polygon.bbox() for polygon in found["TOP2"].each()])
    assert (x, y) != pytest.approx((middle.x, middle.y), abs=3)
    assert abs(x - middle.x) + abs(y - middle.y) == pytest.approx(pitch / 5, abs=3)


def test_placement_is_point_symmetric_where_the_counts_allow():
    rows = placement([8, 39])
    flat = [owner for row in rows for owner in row]
    assert flat == flat[::-1]


def test_smaller_capacitor_spreads_over_every_row_and_column():
    rows = placement([8, 39])
    assert (len(rows), len(rows[0])) == (7, 7)
    assert all(0 in row for row in rows)
    assert all(0 in column for column in zip(*rows))


def test_grid_is_near_square_unless_columns_are_given():
    assert grid([8, 39]) == (7, 7)
    assert grid(4) == (2, 2)
    assert grid(5) == (2, 3)
    assert grid(5, columns=5) == (1, 5)
    assert grid([2, 2], columns=1) == (4, 1)


def test_grid_gives_up_square_to_keep_the_centroids():
    assert grid([1, 2]) == (3, 1)
    assert grid([10, 41]) == (11, 5)


@pytest.mark.parametrize("first", range(1, 13))
def test_every_centrable_pair_is_centred(first):
    # Counts with at most one odd number can always be centred. The grids of
    # one row or column are left out where they would exceed the aspect bound.
    for second in range(1, 13):
        if first % 2 + second % 2 > 1:
            continue
        rows = placement([first, second])
        if max(len(rows), len(rows[0])) > 3 * min(len(rows), len(rows[0])):
            continue
        flat = [owner for row in rows for owner in row]
        assert flat == flat[::-1], (first, second, rows)


def test_two_odd_counts_keep_the_square_grid():
    assert grid([3, 5]) == (3, 3)


# netlist
def test_netlist_is_one_kit_capacitor_for_each_top_plate():
    drawn = mim_array(13.205, [8, 39], name="lowpass2_array")
    assert drawn.netlist.spice() == (
        ".subckt lowpass2_array TOP1 TOP2 BOTTOM\n"
        f"XC1 TOP1 BOTTOM {MODEL} W=13.205 L=13.205 m=8\n"
        f"XC2 TOP2 BOTTOM {MODEL} W=13.205 L=13.205 m=39\n"
        ".ends lowpass2_array\n"
    )


def test_one_capacitor_has_ports_top_and_bottom():
    drawn = mim_array(5, 4)
    assert drawn.cell.name == drawn.netlist.name == "mim_array_s5_u4"
    assert drawn.netlist.ports == ["TOP", "BOTTOM"]
    assert drawn.netlist.instances == [("C1", MODEL, ["TOP", "BOTTOM"], {"W": 5, "L": 5, "m": 4})]


def test_cell_names_encode_the_arguments():
    assert cell_name(13.205, [8, 39]) == "mim_array_s13p205_u8_39"
    assert cell_name(2.5, 6, columns=2) == "mim_array_s2p5_u6_c2"


# pins and labels
def test_top_labels_are_on_the_met4_spines_and_bottom_on_bare_met3(lowpass2):
    drawn, layout = lowpass2
    assert {port: [layer_name for layer_name, _ in pins] for port, pins in drawn.pins.items()} == {
        "TOP1": ["met4"], "TOP2": ["met4"], "BOTTOM": ["met3"],
    }
    tops = texts(layout, "met4_label")
    assert sorted(tops) == ["TOP1", "TOP2"]
    assert texts(layout, "met3_label").keys() == {"BOTTOM"}
    for port, position in tops.items():
        box = kdb.Box(*(um(value) for value in drawn.pin(port, "met4")))
        assert box.contains(position)
        assert not region(layout, "met4").interacting(kdb.Region(kdb.Box(position, position).enlarged(1))).is_empty()
    bottom = kdb.Region(kdb.Box(texts(layout, "met3_label")["BOTTOM"], texts(layout, "met3_label")["BOTTOM"]).enlarged(1))
    assert not (region(layout, "met3") & bottom).is_empty()
    assert (region(layout, "capm") & bottom).is_empty()


def test_pin_shapes_lie_on_their_metal(lowpass2):
    _, layout = lowpass2
    for metal in ("met3", "met4"):
        pins = region(layout, f"{metal}_pin")
        assert not pins.is_empty()
        assert (pins - region(layout, metal)).is_empty()


def test_spines_are_apart_from_the_bottom_plate(lowpass2):
    drawn, _ = lowpass2
    plate = drawn.pin("BOTTOM", "met3")
    assert drawn.pin("TOP1", "met4")[2] < plate[0]
    assert drawn.pin("TOP2", "met4")[0] > plate[2]


# rules
def test_bottom_plate_is_one_shape_enclosing_every_capm(lowpass2):
    _, layout = lowpass2
    plate = region(layout, "met3")
    capm = region(layout, "capm")
    assert plate.count() == 1
    assert (capm - plate).is_empty()
    assert plate.enclosing_check(capm, um(tech.MET3_CAPM_ENCLOSURE)).is_empty()
    assert not plate.enclosing_check(capm, um(tech.MET3_CAPM_ENCLOSURE) + 1).is_empty()


def test_via3_keeps_the_capm_rules(lowpass2):
    _, layout = lowpass2
    capm = region(layout, "capm")
    vias = region(layout, "via3", merged=False)
    inside = vias.inside(capm)
    ties = vias.outside(capm)
    assert inside.count() + ties.count() == vias.count()
    assert capm.enclosing_check(inside, um(tech.CAPM_VIA3_ENCLOSURE)).is_empty()
    assert capm.separation_check(ties, um(tech.CAPM_VIA3_SPACING)).is_empty()
    assert region(layout, "met3").enclosing_check(ties, um(tech.MET3_VIA3_ENCLOSURE_ADJACENT)).is_empty()
    assert region(layout, "met4").enclosing_check(vias, um(tech.MET4_VIA3_ENCLOSURE)).is_empty()


def test_capm_and_met4_keep_their_spacing(lowpass2):
    _, layout = lowpass2
    assert region(layout, "capm").space_check(um(tech.CAPM_SPACING)).is_empty()
    metal = region(layout, "met4")
    assert metal.space_check(um(tech.MET4_SPACING)).is_empty()
    assert metal.width_check(um(tech.MET4_WIDTH)).is_empty()


@pytest.mark.parametrize("side, units, columns", [(5, 4, None), (13.205, [8, 39], None), (2.005, [2, 2], 1)])
def test_footprint_is_the_drawn_bounding_box(tmp_path, side, units, columns):
    layout = written(mim_array(side, units, columns), tmp_path)
    box = layout.top_cell().bbox()
    assert tuple(um(value) for value in footprint(side, units, columns)) == (box.left, box.bottom, box.right, box.top)


# failures
@pytest.mark.parametrize("side, message", [
    (0.995, r"side = 0\.995 um is below the capm minimum width of 1\.0 um \(capm\.1\)"),
    (1.995, r"side = 1\.995 um is outside the range of sky130_fd_pr__cap_mim_m3_1, 2\.0 um to 30\.0 um"),
    (30.005, r"side = 30\.005 um is outside the range .* 2\.0 um to 30\.0 um"),
    (5.001, r"side = 5\.001 um is off the 0\.005 um grid"),
    ("5", r"side = '5' is not a number"),
    (True, r"side = True is not a number"),
])
def test_side_past_its_limit_fails(side, message):
    with pytest.raises(tech.TechError, match=message):
        mim_array(side, 4)


@pytest.mark.parametrize("side", [2.0, 30.0])
def test_side_at_its_limit_passes(side):
    assert mim_array(side, 1).netlist.instances[0][3]["W"] == side


@pytest.mark.parametrize("units, message", [
    (0, r"units = 0 holds 0, not a whole number of at least 1"),
    (2.5, r"holds 2\.5, not a whole number"),
    ([4, 0], r"holds 0, not a whole number"),
    ([4, True], r"holds True, not a whole number"),
    ([], r"units lists no capacitor"),
    ([1, 1, 1], r"lists 3 capacitors, .* at most 2 on met4"),
])
def test_units_past_their_limit_fail(units, message):
    with pytest.raises(tech.TechError, match=message):
        mim_array(5, units)


@pytest.mark.parametrize("columns", [0, 1.5, True])
def test_columns_not_whole_fail(columns):
    with pytest.raises(tech.TechError, match=r"columns = .* is not a whole number of at least 1"):
        mim_array(5, 4, columns=columns)


def test_wrong_kit_fails():
    with pytest.raises(tech.TechError, match="nokit"):
        mim_array(5, 4, kit="nokit")
    with pytest.raises(tech.TechError, match="nokit"):
        footprint(5, 4, kit="nokit")


# the lowpass2 variant and its sizing
def test_sized_capacitors_read_the_sizing(tmp_path):
    from rastercells.sizing import sized_capacitors

    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"cells": {}, "capacitors": {"unit_side_um": 13.205, "units": [8, 39]}}))
    assert sized_capacitors(path) == (13.205, [8, 39])


def test_missing_sizing_fails(tmp_path):
    from rastercells.sizing import sized_capacitors

    with pytest.raises(SizingError, match="no sizing at .*run make sizing"):
        sized_capacitors(tmp_path / "sizing.json")


@pytest.mark.parametrize("text", [
    "{not json",
    json.dumps({"capacitors": {"units": [8, 39]}}),
    json.dumps({"capacitors": [13.205, [8, 39]]}),
])
def test_garbled_sizing_fails(tmp_path, text):
    from rastercells.sizing import sized_capacitors

    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(SizingError, match="not a sizing result|gives no capacitors"):
        sized_capacitors(path)


def test_sizing_without_capacitors_fails(tmp_path):
    from rastercells.sizing import sized_capacitors

    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"cells": {}}))
    with pytest.raises(SizingError, match="with capacitors"):
        sized_capacitors(path)


def test_lowpass2_variant_draws_the_sizing():
    from rastercells.sizing import sized_capacitors
    from rastercells.variants import mim_array_lowpass2

    side, units = sized_capacitors()
    drawn = mim_array_lowpass2()
    assert drawn.cell.name == drawn.netlist.name == "mim_array_lowpass2"
    assert [(nets, params) for _, _, nets, params in drawn.netlist.instances] == [
        (["TOP1", "BOTTOM"], {"W": side, "L": side, "m": units[0]}),
        (["TOP2", "BOTTOM"], {"W": side, "L": side, "m": units[1]}),
    ]
