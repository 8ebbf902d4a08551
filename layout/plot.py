#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay


def plot(gds, png, width=900):
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota1.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/ota1_layout.png"
    plot(source, target)
