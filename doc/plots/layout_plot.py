import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def picture(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = max(200, min(1200, round(WIDTH * box.height() / box.width())))
    view.resize(WIDTH, height)
    view.zoom_fit()
    view.save_image(str(png), WIDTH, height)


def main(paths):
    for gds in map(Path, paths):
        png = Path("doc/plots") / f"layout_{gds.stem}.png"
        picture(gds, png)
        print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1:])
