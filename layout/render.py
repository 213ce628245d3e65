"""PNG of a GDS with the kit's layer colours: render.py LAYOUT.gds OUT.png CAPTION [width]"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png, caption = sys.argv[1], sys.argv[2], sys.argv[3]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 1400

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("default-text-size", "3")
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Device names and marker texts hide the drawing; pin labels stay
layout = view.active_cellview().layout()
for layer in view.each_layer():
    info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
    if info is not None and info.layer in (51, 52, 63):
        layer.visible = False

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
box = db.DBox(box.left, box.bottom - 0.06 * box.height(), box.right, box.top)
height = int(width * box.height() / box.width())

note = lay.Annotation()
note.p1 = note.p2 = db.DPoint(box.left + 2.0, box.bottom + 2.0)
note.style = lay.Annotation.StyleLine
note.outline = lay.Annotation.OutlineDiag
note.fmt = caption
note.xlabel_xalign = lay.Annotation.AlignLeft
view.insert_annotation(note)

view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")
