import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Write a PNG of the Frelto layout.")
parser.add_argument("gds", nargs="?", default="build/layout/frelto.gds")
parser.add_argument("png", nargs="?", default="doc/layout.png")
parser.add_argument("--width", type=int, default=560, help="image width in pixels")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
view.save_image(args.png, args.width, round(args.width * box.height() / box.width()))
print(f"{args.png}: {os.path.getsize(args.png) // 1024} kB for {box.width():.1f} x {box.height():.1f} um")
