#!/usr/bin/env python3
"""Picture of a drawn cell: the GDS drawn with the kit's layer colours (KLayout), as a PNG.
Usage ($PYTHON_EXE, which has the klayout module):
  plot_layout.py CELL.gds OUT.png [WIDTH_PX]
Writes doc/notac_core_layout.png through `make layout-png`."""
import os
import sys

import klayout.lay as lay


def main(gds, out, width=900):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout {gds}")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout: no layer properties {lyp}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width()) if box.width() > 0 else width
    view.save_image(out, width, height)
    print(f"wrote {out} ({width} x {height}) from {gds}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
