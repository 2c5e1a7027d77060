#!/usr/bin/env python3
"""Picture of the routed logic."""
import argparse
import os
import pathlib

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=640)
    args = parser.parse_args()

    # Load the layout with the platform's layer colours
    layers = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # Draw it and report
    view.save_image_with_options(args.png, args.size, args.size, 0, 0, 0, None, True)
    print(f"wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
