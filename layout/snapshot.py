# tafnotch layout snapshot
#
# Run as: klayout -zz -r layout/snapshot.py -rd gds=build/layout/gm_pair.gds -rd png=doc/layout_gm_pair.png

import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
print(f"snapshot: wrote {png}")
