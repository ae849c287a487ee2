import os
import sys

import klayout.db as db
import klayout.lay as lay

png, gds_files = sys.argv[1], sys.argv[2:]

# every cell side by side at one scale, bottoms aligned, each named below itself
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("cells")
text_layer = combined.layer(83, 44)
x = 0.0
for path in gds_files:
    source = db.Layout()
    source.read(path)
    source_top = source.top_cell()
    target = combined.create_cell(source_top.name)
    target.copy_tree(source_top)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
    name = os.path.splitext(os.path.basename(path))[0]
    text = db.DText(name, db.DTrans(db.DVector(x, -6.0)))
    text.size = 4.0
    top.shapes(text_layer).insert(text)
    # a narrow cell leaves room for its name
    x += max(box.width(), 3.2 * len(name)) + 10.0
# the last name stands past its cell, so the picture's bounds reach it
top.shapes(text_layer).insert(db.DBox(x - 10.5, -6.0, x - 10.0, -5.5))
merged = png + ".gds"
combined.write(merged)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.load_layout(merged, True)
view.max_hier()
view.add_missing_layers()

# implants, markers and wells would hide the devices, so only conductors and the names are shown
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (83, 44)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
bounds = top.dbbox()
width = 1400 if len(gds_files) > 1 else 1000
view.save_image(png, width, max(200, int(width * bounds.height() / bounds.width())) if len(gds_files) > 1 else 1000)
os.remove(merged)
