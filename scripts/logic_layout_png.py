"""Picture of the routed logic from the flow's GDS, for doc/."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

parser = argparse.ArgumentParser()
parser.add_argument("gds", type=Path)
parser.add_argument("--out", type=Path, required=True)
parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(str(args.gds), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
# Hide the rails' repeated VDD and VSS labels
view.set_config("text-visible", "false")
view.zoom_fit()
args.out.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(args.out), args.size, args.size)
top = view.cellview(0).layout().top_cell()
print(f"wrote {args.out}: {top.name}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
