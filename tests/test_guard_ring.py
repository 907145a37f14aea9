import klayout.db as kdb
import pytest

from rastercells import tech
from rastercells.primitives.guard_ring import guard_ring

from layouts import region, um, written


def inner_box(width, height):
    return kdb.Region(kdb.Box(0, 0, um(width), um(height)))


# closed ring
@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("layer_name", ["tap", "li", "met1"])
def test_ring_is_one_polygon_with_one_hole(tmp_path, kind, layer_name):
    layout = written(guard_ring(6.0, 4.0, kind=kind), tmp_path)
    ring = region(layout, layer_name)
    assert ring.count() == 1
    assert next(iter(ring.each())).holes() == 1


@pytest.mark.parametrize("kind", ["p", "n"])
def test_inner_area_is_left_free(tmp_path, kind):
    layout = written(guard_ring(6.0, 4.0, kind=kind), tmp_path)
    for layer_name in ("tap", "psdm", "nsdm", "nwell", "li", "met1", "licon", "mcon"):
        assert (region(layout, layer_name) & inner_box(6.0, 4.0)).is_empty(), layer_name


def test_p_tap_keeps_the_thick_oxide_well_spacing_from_the_inner_area(tmp_path):
    layout = written(guard_ring(6.0, 4.0, kind="p"), tmp_path)
    near = inner_box(6.0, 4.0).sized(um(tech.HV_PTAP_NWELL_SPACING) - 1)
    assert (region(layout, "tap") & near).is_empty()
    assert not (region(layout, "tap") & near.sized(2)).is_empty()


def test_n_ring_sits_in_its_well_under_the_marker(tmp_path):
    layout = written(guard_ring(6.0, 4.0, kind="n"), tmp_path)
    well = region(layout, "nwell")
    assert (region(layout, "tap").sized(um(tech.HV_NWELL_NTAP_ENCLOSURE)) - well).is_empty()
    assert (well - region(layout, "hvi")).is_empty()
    assert region(layout, "psdm").is_empty()


def test_marker_covers_the_ring_and_the_inner_area(tmp_path):
    layout = written(guard_ring(6.0, 4.0, kind="p"), tmp_path)
    marker = region(layout, "hvi")
    assert marker.count() == 1
    assert (region(layout, "tap").sized(um(tech.HVI_DIFF_ENCLOSURE)) - marker).is_empty()
    assert (inner_box(6.0, 4.0) - marker).is_empty()


# netlist and pins
def test_netlist_is_the_one_port_and_no_device():
    drawn = guard_ring(6.0, 4.0, net="VSS", name="ring")
    assert drawn.netlist.spice() == ".subckt ring VSS\n.ends ring\n"


def test_pins_are_the_four_met1_sides(tmp_path):
    drawn = guard_ring(6.0, 4.0, net="GND")
    layout = written(drawn, tmp_path)
    sides = drawn.pins["GND"]
    assert len(sides) == 4
    assert {layer_name for layer_name, _ in sides} == {"met1"}
    metal = kdb.Region()
    for _, box in sides:
        metal.insert(kdb.Box(*(um(value) for value in box)))
    assert (metal ^ region(layout, "met1")).is_empty()


def test_label_names_the_net_on_met1(tmp_path):
    layout = written(guard_ring(6.0, 4.0, net="GND"), tmp_path)
    texts = kdb.Texts(layout.top_cell().begin_shapes_rec(layout.find_layer(*tech.layer("met1_label"))))
    assert [text.string for text in texts.each()] == ["GND"]


# failures
@pytest.mark.parametrize("width, height", [(0, 4.0), (4.0, 0), (-1.0, 4.0)])
def test_empty_inner_area_fails(width, height):
    with pytest.raises(tech.TechError, match="positive size"):
        guard_ring(width, height)


def test_n_ring_too_small_for_its_well_hole_fails():
    with pytest.raises(tech.TechError, match=r"inner_width 1\.0 is below 1\.14 um.*2\.0 um \(hvnwell\.8\)"):
        guard_ring(1.0, 4.0, kind="n")


def test_smallest_n_ring_passes():
    guard_ring(1.14, 1.14, kind="n")


def test_off_grid_inner_area_fails():
    with pytest.raises(tech.TechError, match="inner_height 4.0001 is off the 0.005 um grid"):
        guard_ring(4.0, 4.0001)


def test_unknown_kind_fails():
    with pytest.raises(tech.TechError, match="kind 'x'"):
        guard_ring(4.0, 4.0, kind="x")


def test_wrong_kit_fails():
    with pytest.raises(tech.TechError, match="nokit"):
        guard_ring(4.0, 4.0, kit="nokit")
