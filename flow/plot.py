# ==============================================================================
# flow/plot.py    picture of the routed sequencer
# ==============================================================================

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

PLATFORM = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"


def main():
    parser = argparse.ArgumentParser(description="Renders the routed block's GDS")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--title", required=True)
    options = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(options.gds))
    view.load_layer_props(str(PLATFORM / "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # The title goes in as a text on a layer of its own, above the block
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    layer = layout.layer(db.LayerInfo(255, 0, "title"))
    size = box.height() / 30.0
    top.shapes(layer).insert(db.DText(options.title, db.DTrans(box.left, box.top + size), size, 0))
    view.add_missing_layers()
    view.set_config("text-visible", "true")
    view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top + 3.0 * size))
    view.save_image_with_options(str(options.png), 900, 940, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
