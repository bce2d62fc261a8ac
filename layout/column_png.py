# Generates doc/sram_column.png from the built GDS of the drawn column.
# Run with: klayout -zz -r layout/column_png.py -rd gds=build/layout/sram_column.gds -rd png=doc/sram_column.png
import os

import pya

gds = globals().get("gds", "build/layout/sram_column.gds")
png = globals().get("png", "doc/sram_column.png")
layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Show the column lying down, with the mux on the left and the precharge on the right, so that a
# 52 um column fits a page width.
layout = pya.Layout()
layout.read(gds)
top = layout.cell("sram_column")
top.flatten(True)
top.transform(pya.Trans(pya.Trans.R270))

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("sram_column")
view.load_layer_props(layer_file)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 210)
