#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=800, help="pixels on the longer side")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"render_png.py: no such layout: {args.gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    ratio = box.height() / box.width() if box.width() else 1
    width, height = (args.size, int(args.size * ratio)) if ratio <= 1 else (int(args.size / ratio), args.size)
    view.save_image(args.png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
