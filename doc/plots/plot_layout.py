import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["chop_in", "ota_fc", "rfb", "lpf"]
LYP = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900

# drawing layers only: wells, diffusion, poly, contacts, metals 1 to 4, MIM, poly resistor
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (71, 20), (89, 44), (75, 20), (82, 64), (66, 13)}


def draw(cell):
    gds = ROOT / "build/gds" / f"{cell}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: run `make layout` first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    out = ROOT / "doc/plots" / f"layout_{cell}.png"
    view.save_image(str(out), WIDTH, height)
    print(f"{out.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        draw(name)
