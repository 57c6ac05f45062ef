"""Layout pictures"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from absent_clock.errors import FlowError


def kit_colours() -> Path:
    """The kit's KLayout layer properties, whose colours the pictures use."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set: the kit's layer colours are under it")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def draw(gds: Path, png: Path, lyp: Path, width: int, height: int) -> None:
    """A PNG of a GDS file's layout in the kit's layer colours, WIDTH x HEIGHT pixels."""
    import klayout.lay as lay

    for path in (gds, lyp):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    if not png.is_file():
        raise FlowError(f"{png}: KLayout wrote no picture")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.views.picture", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", default="900x450", help="WIDTHxHEIGHT in pixels (default 900x450)")
    args = parser.parse_args(argv)
    try:
        width, height = (int(v) for v in args.size.split("x"))
    except ValueError:
        parser.error(f"--size {args.size}: not WIDTHxHEIGHT")
    draw(Path(args.gds), Path(args.png), kit_colours(), width, height)
    print(f"picture: wrote {args.png}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.stderr.write(f"absent_clock.views.picture: {error}\n")
        sys.exit(1)
