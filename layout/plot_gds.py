"""PNG of a drawn cell from its GDS, in the kit's KLayout colours. Run with $PYTHON_EXE, which has klayout."""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_gds.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
