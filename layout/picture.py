import os

import klayout.lay as lay

gds = os.environ.get("STAGE1_GDS", "build/gds/stage1.gds")
png = os.environ.get("STAGE1_PNG", "doc/stage1_layout.png")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 900, 900)
print(f"wrote {png}")
