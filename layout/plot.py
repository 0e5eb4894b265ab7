"""Plot of the drawn core for the datasheet: layout/plot.py GDS PNG (KLayout's pya.LayoutView,
the kit's layer colours, 1000 pixels wide)."""
import os
import sys

import pya

gds, png = sys.argv[1], sys.argv[2]
lyp = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.zoom_fit()
b = view.active_cellview().cell.dbbox()
w = 1000
view.save_image(png, w, int(w * b.height() / b.width()))
print('wrote %s' % png)
