# Draw the core's layout as a small PNG for the README and the datasheet.
# Usage: $PYTHON_EXE scripts/layout_png.py GDS LYP PNG
# The PNG it writes is generated; rerun `make layout-png` after the layout changes.
import sys
import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: layout_png.py GDS LYP PNG")
gds, lyp, png = sys.argv[1:]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# Hide the marker and implant layers, which cover the devices without telling anything
hidden = {(64, 20), (65, 44), (93, 44), (94, 20), (95, 20), (81, 4), (125, 44),
          (236, 0), (64, 16), (64, 5), (64, 59), (93, 44), (94, 20)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()

view.zoom_fit()
view.save_image(png, 800, 720)
print("wrote " + png)
