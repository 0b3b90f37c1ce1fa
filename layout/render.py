# Render drawn layouts to a PNG

import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
from PIL import Image

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAP_UM = 20.0


def side_by_side(layouts, target):
    """Place the top cells of several GDS files in a row, bottoms aligned."""
    merged = db.Layout()
    merged.dbu = 0.005
    top = merged.create_cell("leaves")
    x = 0.0
    for gds in layouts:
        source = db.Layout()
        source.read(str(gds))
        cell = merged.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        shift = db.DCplxTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        print(f"placing {gds.name} ({box.width():.1f} x {box.height():.1f} um) at x {x:.1f} um")
        x += box.width() + GAP_UM
    merged.write(str(target))


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: render.py PDK_ROOT IMAGE.png LAYOUT.gds [LAYOUT.gds ...]")
    pdk_root, image = Path(sys.argv[1]), Path(sys.argv[2])
    layouts = [Path(argument) for argument in sys.argv[3:]]
    for gds in layouts:
        if not gds.is_file() or gds.stat().st_size == 0:
            raise SystemExit(f"no layout at {gds}")

    # Put several leaves in one temporary layout
    with tempfile.TemporaryDirectory() as folder:
        gds = layouts[0]
        if len(layouts) > 1:
            gds = Path(folder) / "leaves.gds"
            side_by_side(layouts, gds)

        # Load the layout with the kit's colours
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(str(gds), True)
        view.load_layer_props(str(pdk_root / LAYER_PROPERTIES))
        view.max_hier()
        view.zoom_fit()

        # Keep the aspect of the layout in a small image
        box = view.active_cellview().cell.dbbox()
        height = 900
        width = max(200, int(height * box.width() / box.height()))
        if width > 1600:
            width, height = 1600, int(1600 * box.height() / box.width())
        print(f"rendering {gds.name} ({box.width():.1f} x {box.height():.1f} um) to {image}, {width} x {height} px")
        view.save_image(str(image), width, height)

        # Store a palette of 256 colours, which holds the layer colours and keeps the file small
        Image.open(image).convert("RGB").quantize(256).save(image, optimize=True)


if __name__ == "__main__":
    main()
