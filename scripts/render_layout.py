"""Render a drawn cell's GDS to a small PNG and print its size.

usage: $PYTHON_EXE scripts/render_layout.py CELL.gds OUT.png [WIDTH_PX]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype) shown: nwell, diff, tap, poly, li1, met1..met4
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20),
         (68, 20), (69, 20), (70, 20), (71, 20)}


def main(argv):
    if len(argv) not in (3, 4):
        sys.stderr.write(__doc__)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 480
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} um x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = max(1, int(width * (box.height() + 2.0) / (box.width() + 2.0)))
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
