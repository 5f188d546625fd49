# Picture of a drawn layout for the datasheet (klayout -zz -r, after make layout)
import os
from pathlib import Path

import pya

GDS = Path(globals().get("gds", "build/layout/umara_quad.gds"))
PNG = Path(globals().get("png", "doc/plots/umara_quad_layout.png"))
WIDTH = 800

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
view.save_image(str(PNG), WIDTH, round(WIDTH * box.height() / box.width()))
print(f"{PNG}: {WIDTH} px wide")
