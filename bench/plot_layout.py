#!/usr/bin/env python3
"""Picture of a routed GDS: the listed layers' drawing shapes on white, for the docs. Run with $PYTHON_EXE."""

import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 5:
        print("usage: plot_layout.py GDS LAYER_PROPERTIES LAYERS OUT.png (LAYERS as M1,M2,...)", file=sys.stderr)
        return 2
    gds, properties, names, out = sys.argv[1:]
    shown = set(names.split(","))
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.set_config("background-color", "#ffffff")
    # the kit's pale fills vanish on white, so each shown layer gets a colour of its own
    colours = [0x1f4e9c, 0xc0392b, 0x27ae60, 0xe67e22, 0x8e44ad, 0x16a085, 0x7f8c8d]
    order = sorted(shown)
    visible = 0
    for item in view.each_layer():
        words = item.name.split()
        item.visible = len(words) >= 5 and words[3] in shown and words[4] == "drawing"
        if item.visible:
            colour = colours[order.index(words[3]) % len(colours)]
            item.fill_color = colour
            item.frame_color = colour
            item.dither_pattern = 1
        visible += item.visible
    if visible != len(shown):
        print(f"found {visible} of the layers {sorted(shown)} in {properties}", file=sys.stderr)
        return 1
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 640, 640)
    return 0


if __name__ == "__main__":
    sys.exit(main())
