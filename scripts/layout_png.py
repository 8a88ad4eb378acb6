"""Draw a GDS as a small PNG for the datasheet, with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds PLOT.png [HIDDEN]\n"
                 "  HIDDEN: layers left out, as LAYER/DATATYPE with commas between them")
    gds, png = sys.argv[1], sys.argv[2]
    hidden = set(sys.argv[3].split(",")) if len(sys.argv) == 4 else set()
    if not os.path.isfile(gds):
        sys.exit(f"layout_png.py: no layout {gds}")

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    # Layers over the circuit (a MIM capacitor's plates) can be hidden to show what lies below.
    found = set()
    for node in view.each_layer():
        key = f"{node.source_layer}/{node.source_datatype}"
        if key in hidden:
            node.visible = False
            found.add(key)
    if hidden - found:
        sys.exit(f"layout_png.py: no layer {', '.join(sorted(hidden - found))} in the layer properties")

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)


if __name__ == "__main__":
    main()
