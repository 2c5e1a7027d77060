#!/usr/bin/env python3
"""Picture of the routed logic."""
import argparse

import klayout.lay as lay

# Metal layers of the routed block (GDS layer, colour)
METALS = [
    (19, 0x3060ff),
    (20, 0xff4040),
    (30, 0x40d040),
    (40, 0xf0c000),
    (50, 0xd040d0),
    (60, 0x40d0d0),
    (70, 0xffffff),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=480)
    args = parser.parse_args()

    # Load the layout and show the metals alone
    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.clear_layers()
    for layer, colour in METALS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#000000")
    view.max_hier()
    view.zoom_fit()

    # Draw it and report
    box = view.active_cellview().cell.dbbox()
    view.save_image_with_options(args.png, args.size, args.size, 0, 0, 0, box, False)
    print(f"wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
