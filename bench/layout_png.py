# Draws the figure doc/layout_CELL.png of a drawn cell from build/layout/CELL.gds, with the
# kit's layer colours. Usage: $PYTHON_EXE bench/layout_png.py CELL
import os
import sys

import klayout.lay as lay

cell = sys.argv[1]
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", cell + ".gds")
png = os.path.join(root, "doc", "layout_" + cell + ".png")
if not os.path.isfile(gds):
    sys.exit("layout_png: no layout at " + gds + "; run make layout first")
colours = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(colours):
    sys.exit("layout_png: no layer colours at " + colours + "; is PDK_ROOT set?")

# Port labels stay; pins, markers, implants and the layers above met2 would only hide the devices.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (125, 44), (68, 5), (69, 5)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
view.set_config("text-font", "3")
view.set_config("text-color", "#000000")
view.load_layout(gds, True)
view.load_layer_props(colours)

layout = view.active_cellview().layout()
for properties in view.each_layer():
    info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
    properties.visible = info is not None and (info.layer, info.datatype) in SHOWN

view.max_hier()
view.zoom_fit()
box = layout.top_cell().dbbox()
width = 1200
height = int(width * box.height() / box.width()) + 1
view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(0.3, 0.3), False)
print("layout_png: wrote " + png)
