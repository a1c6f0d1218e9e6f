# ----------------------------------------------------------------------------
# plot_core.py : picture of the drawn match-line core
# ----------------------------------------------------------------------------

"""Draw a GDS cell to a PNG with the PDK's layer colours (KLayout)."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers shown; implants, wells' derived layers and text are left out
SHOWN = {
    (1, 0): "Activ",
    (5, 0): "GatPoly",
    (6, 0): "Cont",
    (8, 0): "Metal1",
    (19, 0): "Via1",
    (10, 0): "Metal2",
    (29, 0): "Via2",
    (30, 0): "Metal3",
    (31, 0): "NWell",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="ml_core")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)

    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        print(f"plot_core: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1
    view.cellview(0).cell = cell
    view.max_hier()

    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    box = cell.dbbox()
    height = int(args.width * box.height() / box.width()) + 40
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(0.2, 0.2))
    view.save_image(args.png, args.width, height)
    print(f"plot_core: {args.png}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
