"""Core layout picture."""
import sys

import klayout.lay as lay

# ---- paths
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core-layout.png"

# ---- load and frame
print(f"plot: drawing {gds}", flush=True)
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# ---- write
view.save_image(png, 1200, 800)
print(f"plot: wrote {png}", flush=True)
