import klayout.db as kdb
import pytest

from rastercells import tech
from rastercells.primitives.dnw_ring import dnw_ring

from layouts import region, um, written

ISLANDS = [(0.0, 0.0, 2.5, 2.5), (3.34, 0.0, 5.34, 2.0), (3.34, 2.84, 8.0, 5.0)]


def boxes(values):
    result = kdb.Region()
    for box in values:
        result.insert(kdb.Box(*(um(value) for value in box)))
    return result


@pytest.fixture
def ring(tmp_path):
    drawn = dnw_ring(8.0, 5.0, islands=ISLANDS)
    return drawn, written(drawn, tmp_path)


# closed ring
@pytest.mark.parametrize("layer_name", ["tap", "li", "met1"])
def test_ring_is_one_polygon_with_one_hole(ring, layer_name):
    _, layout = ring
    merged = region(layout, layer_name)
    assert merged.count() == 1
    assert next(iter(merged.each())).holes() == 1


# islands
def test_each_island_is_its_own_p_well(ring):
    _, layout = ring
    wells = region(layout, "dnwell") - region(layout, "nwell")
    assert wells.count() == len(ISLANDS)
    assert (wells ^ boxes(ISLANDS)).is_empty()


def test_no_island_gives_no_p_well(tmp_path):
    layout = written(dnw_ring(4.0, 3.0), tmp_path)
    assert (region(layout, "dnwell") - region(layout, "nwell")).is_empty()


def test_islands_are_the_pins_in_order(ring):
    drawn, _ = ring
    for index, box in enumerate(ISLANDS, start=1):
        assert drawn.pins[f"island{index}"] == [("pwell", box)]


# wells over the deep n-well edge
def test_well_covers_the_deep_well_edge_from_inside_to_outside(ring):
    _, layout = ring
    deep = region(layout, "dnwell")
    band = deep.sized(um(tech.NWELL_DNWELL_ENCLOSURE)) - deep.sized(-um(tech.DNWELL_NWELL_HOLE_ENCLOSURE))
    assert (band - region(layout, "nwell")).is_empty()


def test_island_at_the_interior_edge_keeps_the_hole_enclosure(ring):
    _, layout = ring
    deep = region(layout, "dnwell")
    holes = deep - region(layout, "nwell")
    assert deep.enclosing_check(holes, um(tech.DNWELL_NWELL_HOLE_ENCLOSURE)).is_empty()
    assert not deep.enclosing_check(holes, um(tech.DNWELL_NWELL_HOLE_ENCLOSURE) + 1).is_empty()


def test_taps_sit_in_the_well_and_everything_under_the_marker(ring):
    _, layout = ring
    well = region(layout, "nwell")
    marker = region(layout, "hvi")
    assert (region(layout, "tap").sized(um(tech.HV_NWELL_NTAP_ENCLOSURE)) - well).is_empty()
    assert (well - marker).is_empty()
    assert (region(layout, "dnwell") - marker).is_empty()
    assert region(layout, "psdm").is_empty()


# netlist and pins
def test_netlist_is_the_one_port_and_no_device():
    drawn = dnw_ring(4.0, 3.0, net="VDD", name="deep")
    assert drawn.netlist.spice() == ".subckt deep VDD\n.ends deep\n"


def test_met1_pins_are_the_four_sides(ring):
    drawn, layout = ring
    sides = drawn.pins["VDD"]
    assert {layer_name for layer_name, _ in sides} == {"met1"}
    assert (boxes([box for _, box in sides]) ^ region(layout, "met1")).is_empty()


# failures
def test_interior_too_small_for_the_deep_well_fails():
    with pytest.raises(tech.TechError, match=r"inner_height 0\.9 is below 0\.94 um.*3\.0 um \(dnwell\.2\)"):
        dnw_ring(4.0, 0.9)


def test_smallest_interior_passes():
    dnw_ring(0.94, 0.94)


def test_islands_too_close_fail_naming_the_limit():
    with pytest.raises(tech.TechError, match=r"islands\[1\].*0\.830 um from islands\[0\].*0\.84 um \(nwell\.1\)"):
        dnw_ring(8.0, 5.0, islands=[(0, 0, 2.5, 2.5), (3.33, 0, 5.33, 2.0)])


def test_islands_on_a_diagonal_keep_the_width_along_an_axis():
    with pytest.raises(tech.TechError, match=r"0\.600 um.*0\.84 um \(nwell\.1\)"):
        dnw_ring(8.0, 8.0, islands=[(0, 0, 2, 2), (2.6, 2.6, 4.6, 4.6)])


def test_overlapping_islands_fail():
    with pytest.raises(tech.TechError, match=r"0\.000 um.*\(nwell\.1\)"):
        dnw_ring(8.0, 5.0, islands=[(0, 0, 3, 3), (2, 2, 5, 5)])


@pytest.mark.parametrize("island", [(-0.005, 0, 2, 2), (0, 0, 2, 5.005), (6.5, 3.5, 8.5, 5.5)])
def test_island_too_close_to_the_ring_fails_naming_the_limit(island):
    with pytest.raises(tech.TechError, match=r"islands\[0\].*leaves the interior.*1\.03 um.*\(nwell\.6\)"):
        dnw_ring(8.0, 5.0, islands=[island])


def test_island_too_narrow_fails_naming_the_limit():
    with pytest.raises(tech.TechError, match=r"islands\[0\].*2\.0 um \(hvnwell\.8\)"):
        dnw_ring(8.0, 5.0, islands=[(0, 0, 1.995, 3)])


@pytest.mark.parametrize("island", [(0, 0, 2), "abcd", (0, 0, 2, "3"), (0, 0, 2.001, 2.5)])
def test_malformed_island_fails(island):
    with pytest.raises(tech.TechError, match=r"islands\[0\]"):
        dnw_ring(8.0, 5.0, islands=[island])


def test_wrong_kit_fails():
    with pytest.raises(tech.TechError, match="nokit"):
        dnw_ring(4.0, 3.0, kit="nokit")


# the signed-off variant
def test_variant_puts_each_island_device_in_its_own_island(tmp_path):
    from rastercells.variants import dnw_ring_islands

    drawn = dnw_ring_islands()
    layout = written(drawn, tmp_path)
    wells = list((region(layout, "dnwell") - region(layout, "nwell")).each())
    texts = kdb.Texts(layout.top_cell().begin_shapes_rec(layout.find_layer(*tech.layer("met1_label"))))
    places = {text.string: text.position() for text in texts.each()}
    assert sorted(places) == ["GATE1", "GATE2", "ISO1", "ISO2", "VDD", "VSS"]
    assert len(wells) == 2
    ordered = sorted(wells, key=lambda polygon: polygon.bbox().left)
    for well, nets in zip(ordered, [("ISO1", "GATE1"), ("ISO2", "GATE2")]):
        for net in nets:
            assert well.inside(places[net])
    assert drawn.netlist.ports == ["VDD", "VSS", "ISO1", "GATE1", "ISO2", "GATE2"]


def test_variant_encloses_the_deep_well_ring_in_a_closed_guard_ring(tmp_path):
    from rastercells.variants import dnw_ring_islands

    layout = written(dnw_ring_islands(), tmp_path)
    rings = sorted((polygon for polygon in region(layout, "tap").each() if polygon.holes() == 1), key=lambda polygon: polygon.bbox().area())
    assert len(rings) == 2
    guard = kdb.Region(rings[1]).holes()
    assert (region(layout, "nwell") - guard).is_empty()
    assert (kdb.Region(rings[1]) - region(layout, "psdm")).is_empty()


def test_island_pins_name_a_layer_of_the_table():
    drawn = dnw_ring(8.0, 5.0, islands=ISLANDS)
    for index in range(1, len(ISLANDS) + 1):
        layer_name, _ = drawn.pins[f"island{index}"][0]
        assert tech.layer(layer_name) == (64, 44)
