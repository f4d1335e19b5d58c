"""Layout pictures of the drawn core"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CELLS = ("oxwake_capbank", "oxwake_detector", "oxwake_bias")


def picture(cell, output, width=900, height=700):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), width, height)


def main():
    for cell in CELLS:
        output = ROOT / "doc" / f"layout_{cell.removeprefix('oxwake_')}.png"
        print(f"plot_layouts: {cell} to {output.relative_to(ROOT)}", flush=True)
        picture(cell, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
