import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ap4.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ap4_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
view.save_image(png, width, int(width * bbox.height() / bbox.width()) + 1)
