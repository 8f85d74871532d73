"""Render drawn cells two to a row, at one scale, to a small PNG, each
labelled with its name and size, and print the sizes.

usage: $PYTHON_EXE scripts/render_layout.py OUT.png WIDTH_PX CELL.gds [CELL.gds ...]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype) shown: nwell, diff, tap, poly, li1, met1..met4, capm
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20),
         (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
LABEL = (255, 0)
GAP = 12.0  # um between cells
TEXT = 5.0  # um, label height
COLUMNS = 2


def main(argv):
    if len(argv) < 4:
        sys.stderr.write(__doc__)
        return 2
    png, width, sources = argv[1], int(argv[2]), argv[3:]
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("drawn_leaves")
    label_layer = sheet.layer(*LABEL)
    parts = []
    for gds in sources:
        part = db.Layout()
        part.read(gds)
        parts.append(part)
    # two cells a row, rows from the top down
    rows = [parts[index:index + COLUMNS] for index in range(0, len(parts), COLUMNS)]
    y = 0.0
    for row in rows:
        height = max(part.top_cell().dbbox().height() for part in row)
        x = 0.0
        for part in row:
            cell = part.top_cell()
            box = cell.dbbox()
            area = box.width() * box.height()
            print(f"{cell.name}: {box.width():.2f} um x {box.height():.2f} um, {area:.0f} um2")
            copy = sheet.create_cell(cell.name)
            copy.copy_tree(cell)
            top.insert(db.DCellInstArray(copy.cell_index(),
                                         db.DTrans(x - box.left, y - height - box.bottom)))
            lines = (cell.name, f"{box.width():.1f} x {box.height():.1f} um, {area:.0f} um2")
            for index, text in enumerate(lines):
                top.shapes(label_layer).insert(db.DText(
                    text, db.DTrans(x, y - height - (1.6 + 1.4 * index) * TEXT), TEXT, -1))
            x += box.width() + GAP
        y -= height + 4.5 * TEXT + GAP

    merged = "build/layout/drawn_leaves.gds"
    os.makedirs(os.path.dirname(merged), exist_ok=True)
    sheet.write(merged)

    view = lay.LayoutView()
    view.load_layout(merged, True)
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    label = lay.LayerPropertiesNode()
    label.source = f"{LABEL[0]}/{LABEL[1]}@1"
    label.frame_color = 0x000000
    label.fill_color = 0x000000
    view.insert_layer(view.end_layers(), label)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(TEXT))
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    box = top.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
