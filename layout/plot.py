#!/usr/bin/env python3
"""Renders the drawn array to a PNG, with each unit tinted by its bit (needs the klayout module)."""

import argparse
import importlib.util
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("dac_array_layout", HERE / "dac_array.py")
array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array)

# drawn layers shown beside the tint; the met2 tracks would hide everything
SHOWN = {array.DIFF, array.TAP, array.POLY, array.MET1, array.MET3, array.MET3_PIN}

# tint of each role: bit 0 to bit 7, then the replica, the keeper and the dummies
COLOURS = [0xd62728, 0xff7f0e, 0xbcbd22, 0x2ca02c, 0x17becf, 0x1f77b4, 0x9467bd, 0xe377c2,
           0x000000, 0x8c564b, 0xc7c7c7]
OTHER_ROLES = ["replica", "keeper", "dummy"]
MARKER_LAYER = 1000


def role_index(role):
    if role[0] == "bit":
        return role[1]
    return array.BITS + OTHER_ROLES.index(role[0])


def main():
    parser = argparse.ArgumentParser(description="plot the drawn dac_array to a PNG")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=720)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))

    # a tint over the free top of every cell, added to the loaded layout only
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    for (row, column), role in array.placement().items():
        index = role_index(role)
        layer = layout.layer(MARKER_LAYER, index)
        x, y = array.cell_origin(row, column)
        top.shapes(layer).insert(db.DBox(x + 0.5, y + 8.0, x + array.CELL_WIDTH - 0.5, y + array.CELL_HEIGHT - 0.3))

    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    for index, colour in enumerate(COLOURS):
        node = lay.LayerPropertiesNode()
        node.source = f"{MARKER_LAYER}/{index}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.begin_layers(), node)

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
