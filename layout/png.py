# Layout picture from GDS

import os

import klayout.lay as lay

gds = os.environ.get("GDS", "build/layout/lpf_ota.gds")
png = os.environ.get("PNG", "doc/lpf_ota_layout.png")
width = int(os.environ.get("WIDTH", "900"))

# Load the layout with every layer shown
print(f"layout-png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.add_missing_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Size the picture to the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
view.save_image(png, width, height)
print(f"layout-png: wrote {png} ({width} x {height})")
