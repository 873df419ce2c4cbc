import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--height", type=int, default=640)
parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
parser.add_argument("--hide", default="", help="comma-separated layer/datatype pairs to leave out")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, 0)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()

# labels and pins clutter a small picture
hidden = {tuple(int(n) for n in pair.split("/")) for pair in args.hide.split(",") if pair}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_datatype in (5, 16) or (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

if args.box:
    import klayout.db as db
    view.zoom_box(db.DBox(*args.box))
else:
    view.zoom_fit()
view.save_image(args.png, args.width, args.height)
