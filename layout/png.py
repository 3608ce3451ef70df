"""Generates doc/jiaseg_power_stage_layout.png, a small picture of the drawn power stage, from its
GDS with KLayout's LayoutView in batch (make doc/jiaseg_power_stage_layout.png).

Usage: python layout/png.py IN.gds OUT.png
"""
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(sys.argv[2], 1000, 640)
print(f"wrote {sys.argv[2]}")
