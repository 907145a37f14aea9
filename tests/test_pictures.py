import gdstk
import klayout.lay as klay
import pytest

from rastercells.draw import write_gds
from rastercells.primitives.mos import mos
from rastercells.views.pictures import PictureError, layer_properties, main, render


def test_picture_keeps_the_cell_aspect(tmp_path):
    drawn = mos("nfet_g5v0d10v5", 5, 1, fingers=2)
    write_gds(drawn.cell, tmp_path / "device.gds")
    width, height = render(tmp_path / "device.gds", tmp_path / "device.png", width=400)
    (x0, y0), (x1, y1) = drawn.cell.bounding_box()
    assert width == 400
    assert height == pytest.approx(400 * (y1 - y0) / (x1 - x0), abs=1)
    assert (tmp_path / "device.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_draws_the_layers(tmp_path):
    drawn = mos("nfet_g5v0d10v5", 5, 1, fingers=2)
    write_gds(drawn.cell, tmp_path / "device.gds")
    width, height = render(tmp_path / "device.gds", tmp_path / "device.png", width=200)
    picture = klay.PixelBuffer.read_png(str(tmp_path / "device.png"))
    colours = {picture.pixel(x, y) & 0xFFFFFF for x in range(0, width, 4) for y in range(0, height, 4)}
    assert len(colours) > 3


def test_missing_file_fails(tmp_path):
    with pytest.raises(PictureError, match="missing or empty"):
        render(tmp_path / "absent.gds", tmp_path / "absent.png")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(PictureError, match="missing or empty"):
        render(tmp_path / "empty.gds", tmp_path / "empty.png")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    with pytest.raises(PictureError, match="not a readable GDS"):
        render(tmp_path / "garbled.gds", tmp_path / "garbled.png")


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library()
    for name in ("first", "second"):
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    library.write_gds(str(tmp_path / "two.gds"))
    with pytest.raises(PictureError, match="2 top cells"):
        render(tmp_path / "two.gds", tmp_path / "two.png")


def test_empty_top_cell_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("empty")
    library.write_gds(str(tmp_path / "empty_cell.gds"))
    with pytest.raises(PictureError, match="no shapes"):
        render(tmp_path / "empty_cell.gds", tmp_path / "empty_cell.png")


def test_kit_without_layer_properties_fails(tmp_path):
    with pytest.raises(PictureError, match="layer properties"):
        layer_properties(tmp_path)


def test_command_fails_on_a_missing_cell(tmp_path, capsys):
    assert main([str(tmp_path), str(tmp_path / "pictures"), "absent"]) == 1
    assert "absent.gds is missing" in capsys.readouterr().err
