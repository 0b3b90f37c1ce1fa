# Render the drawn core to a PNG

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: render.py PDK_ROOT LAYOUT.gds IMAGE.png")
    pdk_root, gds, image = (Path(argument) for argument in sys.argv[1:])
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SystemExit(f"no layout at {gds}")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pdk_root / LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect of the cell in a small image
    box = view.active_cellview().cell.dbbox()
    height = 900
    width = max(200, int(height * box.width() / box.height()))
    print(f"rendering {gds} ({box.width():.1f} x {box.height():.1f} um) to {image}, {width} x {height} px")
    view.save_image(str(image), width, height)


if __name__ == "__main__":
    main()
