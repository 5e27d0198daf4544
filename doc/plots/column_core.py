# column_core layout picture

# Run as: klayout -zz -r doc/plots/column_core.py -rd gds=build/layout/column_core.gds -rd png=doc/column_core.png
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
WIDTH = 800
HEIGHT = 80

# turn the column on its side so that it fills a wide picture
print(f"reading {gds}")
layout = pya.Layout()
layout.read(gds)
column = layout.cell("column_core")
side = layout.create_cell("column_core_side")
side.insert(pya.CellInstArray(column.cell_index(), pya.Trans(pya.Trans.R270, 0, 0)))
turned = f"{png}.gds"
layout.write(turned)

# draw every level with the kit's layer colours
view = pya.LayoutView()
view.load_layout(turned, True)
view.load_layer_props(f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.active_cellview().cell_name = "column_core_side"
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
os.remove(turned)
print(f"wrote {png}")
