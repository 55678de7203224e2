import argparse
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1600  # pixels
HEIGHT = 300


def render(gds, png, width=WIDTH, height=HEIGHT):
    """A picture of the top cell of GDS with every level shown, in KLayout's default colours."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nascol.layout.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png)
    except (OSError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
