import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
WIDTH_PX = 1000
MAX_HEIGHT_PX = 600
MAX_BYTES = 100_000

# Layers shown: wells, diffusion, poly, local interconnect and metals 1 to 4.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (86, 20)}


def render(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    # The pictures in doc/layout are generated here, from the GDS that make layout writes.
    png = ROOT / "doc" / "layout" / f"{cell}.png"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.cellview(0).layout().top_cell().dbbox()
    height = min(MAX_HEIGHT_PX, max(120, round(1.1 * WIDTH_PX * box.height() / box.width())))
    view.resize(WIDTH_PX, height)
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH_PX, height)
    size = png.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"{png} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {png.relative_to(ROOT)} ({size} bytes)")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: layout_png.py CELL [CELL ...]")
    for name in sys.argv[1:]:
        render(name)
