import os
import sys

import klayout.lay as lay

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech"
WIDTH = 1600

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(KIT + "/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

frame = view.active_cellview().cell.dbbox()
view.save_image(sys.argv[2], WIDTH, int(WIDTH * frame.height() / frame.width()) + 40)
