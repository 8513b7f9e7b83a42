import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

DESIGN = Path("asap7") / "isslo_ctrl" / "base"
# Metals M1 to M7 as (GDS layer, colour). The cells' own layers are not drawn.
METALS = [(19, 0x8080ff), (20, 0xff6060), (30, 0x40b040), (40, 0xe0a000), (50, 0xb050e0), (60, 0x00a0a0),
          (70, 0x606060)]
BOUNDARY = 235
LABEL_LAYER = db.LayerInfo(10000, 0)
WIDTH, HEIGHT = 660, 700


def draw(run, out, title):
    gds = run / "results" / DESIGN / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"flow-plot: {gds} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-lazy-rendering", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for layer, colour in [(BOUNDARY, 0x000000)] + METALS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/0@{index + 1}"
        properties.frame_color = properties.fill_color = colour
        properties.dither_pattern = 1 if layer == BOUNDARY else 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    # LABEL
    # The run folder is written under the die as text in the top cell of the loaded copy.
    layout = view.cellview(index).layout()
    top = view.cellview(index).cell
    box = top.dbbox()
    label = layout.layer(LABEL_LAYER)
    size = box.height() / 28
    top.shapes(label).insert(db.DText(title, db.DTrans(box.left, box.bottom - 1.6 * size), size, -1))
    properties = lay.LayerPropertiesNode()
    properties.source = f"{LABEL_LAYER.layer}/{LABEL_LAYER.datatype}@{index + 1}"
    properties.frame_color = properties.fill_color = 0x000000
    view.insert_layer(view.end_layers(), properties)

    view.zoom_box(box.enlarged(box.width() * 0.03, size * 2.5))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), WIDTH, HEIGHT)


def main():
    parser = argparse.ArgumentParser(description="Draws the routed control logic from a flow run.")
    parser.add_argument("run", type=Path, help="the flow's run folder (WORK_HOME)")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    draw(arguments.run, arguments.out, f"isslo_ctrl, flow run {arguments.run}")


if __name__ == "__main__":
    main()
