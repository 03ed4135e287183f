import argparse
import os
import tempfile

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

parser = argparse.ArgumentParser(description="Write a PNG of the Frelto layout.")
parser.add_argument("gds", nargs="?", default="build/layout/frelto.gds")
parser.add_argument("png", nargs="?", default="doc/layout.png")
parser.add_argument("--width", type=int, default=400, help="image width in pixels")
parser.add_argument("--caption", required=True, help="the run and commit that drew the GDS, printed under it")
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
height = round(args.width * box.height() / box.width())
with tempfile.TemporaryDirectory() as folder:
    drawing = os.path.join(folder, "layout.png")
    view.save_image(drawing, args.width, height)
    image = plt.imread(drawing)

# CAPTION
dpi = 100
figure = plt.figure(figsize=(args.width / dpi, (height + 30) / dpi), dpi=dpi)
axis = figure.add_axes((0, 30 / (height + 30), 1, height / (height + 30)))
axis.imshow(image)
axis.axis("off")
figure.text(0.5, 12 / (height + 30), args.caption, ha="center", va="center", fontsize=7, color="0.25")
figure.savefig(args.png, dpi=dpi)
print(f"{args.png}: {os.path.getsize(args.png) // 1024} kB for {box.width():.1f} x {box.height():.1f} um")
