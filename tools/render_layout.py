import argparse

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render a GDS top cell to PNG")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1600)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, True)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(200, int(args.width * box.height() / box.width()) + 40)
view.save_image(args.png, args.width, height)
