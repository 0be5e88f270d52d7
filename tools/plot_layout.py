# ==============================================================================
# plot_layout.py       picture of a GDS for the documents
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH  = 1200
HEIGHT = 1200


def main(source, target):
    if not Path(source).is_file():
        sys.exit(f"plot_layout: missing {source}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = Path(os.environ.get("PDK_ROOT", "/nokit"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not properties.is_file():
        sys.exit(f"plot_layout: missing {properties}")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(target, WIDTH, HEIGHT)
    print(f"plot_layout: {source} -> {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(*sys.argv[1:])
