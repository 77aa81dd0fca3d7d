"""Render build/gds/fdcfoa_core.gds to a PNG with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds=ROOT / "build/gds/fdcfoa_core.gds", png=ROOT / "doc/plots/layout_core.png", width=900):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(png), width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    main(*(Path(arg) for arg in sys.argv[1:2]))
