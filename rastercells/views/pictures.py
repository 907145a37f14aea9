"""Pictures of built layouts for the documents, drawn by KLayout with the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.db as kdb
import klayout.lay as klay

from rastercells import tech

# Only these layers are shown, in this order, so that the picture stays legible.
SHOWN = ("nwell", "dnwell", "pwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "capm", "via3", "met4")

WIDTH = 1200


class PictureError(RuntimeError):
    pass


def layer_properties(pdk_root=None):
    root = pathlib.Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise PictureError(f"the kit's layer properties {path} are missing")
    return path


def render(gds, png, pdk_root=None, width=WIDTH):
    """Draw the top cell of a GDS file into a PNG of the given width, keeping its aspect."""
    gds = pathlib.Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise PictureError(f"{gds} is missing or empty")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds} is not a readable GDS: {error}") from error
    if len(layout.top_cells()) != 1:
        raise PictureError(f"{gds} has {len(layout.top_cells())} top cells, not one")
    if layout.top_cells()[0].bbox().empty():
        raise PictureError(f"{gds} has a top cell with no shapes")

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties(pdk_root)))
    shown = {tech.layer(name) for name in SHOWN}
    properties = view.begin_layers()
    while not properties.at_end():
        entry = properties.current()
        entry.visible = (entry.source_layer, entry.source_datatype) in shown
        view.set_layer_properties(properties, entry)
        properties.next()
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(index).cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds_folder", help="folder of built GDS files, for example build/gds")
    parser.add_argument("png_folder", help="folder for the pictures")
    parser.add_argument("cells", nargs="+", help="cells to draw")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.png_folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        try:
            width, height = render(pathlib.Path(args.gds_folder) / f"{cell}.gds", folder / f"{cell}.png")
        except PictureError as error:
            print(error, file=sys.stderr)
            return 1
        print(f"drew {cell} at {width} by {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
