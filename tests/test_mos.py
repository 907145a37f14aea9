import klayout.db as kdb
import pytest

from rastercells import tech
from rastercells.primitives.mos import cell_name, footprint, island, junctions, mos

from layouts import region, um, written

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


# netlist
@pytest.mark.parametrize("device, w, l, fingers", [
    (NFET, 5, 1, 4),
    (PFET, 5, 1, 2),
    (NFET, 0.42, 0.5, 1),
    (PFET, 2.5, 0.8, 3),
])
def test_netlist_is_one_instance_of_the_arguments(device, w, l, fingers):
    drawn = mos(device, w, l, fingers=fingers)
    assert len(drawn.netlist.instances) == 1
    _, model, nets, params = drawn.netlist.instances[0]
    assert model == tech.DEVICES[device]["model"]
    assert nets == ["D", "G", "S", "B"]
    assert params == {"W": w, "L": l, "m": fingers}
    assert drawn.netlist.name == drawn.cell.name == cell_name(device, w, l, fingers, "tap")


def test_cell_names_encode_the_parameters():
    assert cell_name(NFET, 5, 1, 4, "tap") == "nfet_g5v0d10v5_w5_l1_f4_tap"
    assert cell_name(PFET, 0.42, 0.5, 1, "source") == "pfet_g5v0d10v5_w0p42_l0p5_f1_source"


def test_body_source_gives_three_ports():
    drawn = mos(NFET, 10, 1, fingers=6, body="source")
    assert drawn.netlist.ports == ["D", "G", "S"]
    assert drawn.netlist.instances[0][2] == ["D", "G", "S", "S"]
    assert sorted(drawn.pins) == ["D", "G", "S"]


# geometry
@pytest.mark.parametrize("device, w, l, fingers, body", [
    (NFET, 5, 1, 4, "tap"),
    (PFET, 5, 1, 2, "tap"),
    (NFET, 10, 1, 6, "source"),
    (NFET, 0.42, 0.5, 1, "tap"),
    (PFET, 1.5, 0.6, 5, "source"),
])
def test_gate_regions_equal_fingers(tmp_path, device, w, l, fingers, body):
    layout = written(mos(device, w, l, fingers=fingers, body=body), tmp_path)
    gates = (region(layout, "poly", merged=False) & region(layout, "diff", merged=False)).merged()
    assert gates.count() == fingers
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (round(l / layout.dbu), round(w / layout.dbu))


def test_every_pin_is_met1_under_its_label(tmp_path):
    drawn = mos(PFET, 5, 1, fingers=2)
    layout = written(drawn, tmp_path)
    metal = region(layout, "met1", merged=False)
    layer, datatype = tech.layer("met1_label")
    texts = {}
    for shape in layout.top_cell().shapes(layout.find_layer(layer, datatype)).each():
        texts[shape.text_string] = shape.text_pos
    assert sorted(texts) == ["B", "D", "G", "S"]
    for terminal, pins in drawn.pins.items():
        assert [layer_name for layer_name, _ in pins] == ["met1"]
        box = kdb.Box(*(um(value) for value in pins[0][1]))
        assert (kdb.Region(box) - metal).is_empty()
        assert box.contains(texts[terminal])


def test_pfet_sits_in_its_own_well_under_the_marker(tmp_path):
    layout = written(mos(PFET, 5, 1, fingers=2), tmp_path)
    well = region(layout, "nwell", merged=False)
    assert well.count() == 1
    assert (region(layout, "diff", merged=False).sized(um(tech.HV_NWELL_PDIFF_ENCLOSURE)) - well).is_empty()
    assert (region(layout, "tap", merged=False).sized(um(tech.HV_NWELL_NTAP_ENCLOSURE)) - well).is_empty()
    assert (well - region(layout, "hvi", merged=False)).is_empty()


def test_nfet_draws_no_well_and_fits_its_island(tmp_path):
    drawn = mos(NFET, 5, 1, fingers=4)
    layout = written(drawn, tmp_path)
    assert region(layout, "nwell", merged=False).is_empty()
    keep_out = kdb.Region(kdb.Box(*(um(value) for value in island(NFET, 5, 1, fingers=4))))
    assert (region(layout, "diff", merged=False).sized(um(tech.HV_NDIFF_NWELL_SPACING)) - keep_out).is_empty()
    assert (region(layout, "tap", merged=False).sized(um(tech.HV_PTAP_NWELL_SPACING)) - keep_out).is_empty()
    (x0, y0), (x1, y1) = drawn.cell.bounding_box()
    box = footprint(NFET, 5, 1, fingers=4)
    assert [um(value) for value in box] == [um(x0), um(y0), um(x1), um(y1)]


def test_island_holds_the_whole_device():
    box = footprint(NFET, 10, 1, fingers=6, body="source")
    keep_out = island(NFET, 10, 1, fingers=6, body="source")
    assert keep_out[0] <= box[0] and keep_out[1] <= box[1]
    assert keep_out[2] >= box[2] and keep_out[3] >= box[3]


def test_island_is_only_for_the_nfet():
    with pytest.raises(tech.TechError, match="n-well"):
        island(PFET, 5, 1)


# argument checks
@pytest.mark.parametrize("device, w, l, argument, limit", [
    (NFET, 0.4, 1, "w", "0.42"),
    (PFET, 0.415, 1, "w", "0.42"),
    (NFET, 5, 0.45, "l", "0.5"),
    (PFET, 5, 0.15, "l", "0.5"),
])
def test_size_below_the_minimum_fails_naming_the_argument_and_limit(device, w, l, argument, limit):
    with pytest.raises(tech.TechError, match=rf"^{argument} = .* minimum of {limit} um"):
        mos(device, w, l)


def test_minimum_sizes_pass():
    mos(NFET, 0.42, 0.5)
    mos(PFET, 0.42, 0.5)


def test_finger_too_wide_for_one_body_tap_fails():
    mos(PFET, 14, 0.5)
    with pytest.raises(tech.TechError, match=r"^w = 15 um .* latch-up"):
        mos(NFET, 15, 1)


def test_off_grid_size_fails():
    with pytest.raises(tech.TechError, match="^w = .* grid"):
        mos(NFET, 5.0001, 1)


@pytest.mark.parametrize("fingers", [0, -2, 1.5, True])
def test_fingers_below_one_or_not_whole_fail(fingers):
    with pytest.raises(tech.TechError, match="fingers"):
        mos(NFET, 5, 1, fingers=fingers)


def test_unknown_body_fails():
    with pytest.raises(tech.TechError, match="body"):
        mos(NFET, 5, 1, body="well")


def test_wrong_kit_fails():
    with pytest.raises(tech.TechError, match="nokit"):
        mos(NFET, 5, 1, kit="nokit")


def test_wrong_device_fails():
    with pytest.raises(tech.TechError, match="nfet_01v8"):
        mos("nfet_01v8", 5, 1)


# junctions

def test_junctions_by_hand():
    # One finger of W = 10 um, L = 1 um has end columns 0.265 um long, the
    # contact's gate spacing, size and diffusion enclosure. Two fingers share
    # a drain column 0.28 um long between the gates, with no outer edge.
    single = junctions("nfet_g5v0d10v5", 10, 1, fingers=1)
    double = junctions("nfet_g5v0d10v5", 10, 1, fingers=2)

    assert single["source"] == pytest.approx({"area": 2.65, "perimeter": 2 * 0.265 + 10})
    assert single["drain"] == pytest.approx({"area": 2.65, "perimeter": 2 * 0.265 + 10})
    assert double["drain"] == pytest.approx({"area": 2.8, "perimeter": 0.56})
    assert double["source"] == pytest.approx({"area": 5.3, "perimeter": 2 * (2 * 0.265 + 10)})


def test_junctions_refuse_a_short_gate():
    with pytest.raises(tech.TechError, match="below"):
        junctions("nfet_g5v0d10v5", 10, 0.3)


def test_a_device_that_is_no_transistor_fails():
    with pytest.raises(tech.TechError, match="not a transistor"):
        mos("cap_mim_m3_1", 5, 5)
