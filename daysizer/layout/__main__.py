# ============================================================================
# __main__.py    writes a cell's GDS from its sizing file
# ============================================================================

import argparse
import sys
from pathlib import Path

from daysizer import cells, sizing
from daysizer.layout import mult
from daysizer.layout.shapes import LayoutError

BUILDERS = {"mult": mult}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysizer.layout")
    parser.add_argument("cell", choices=sorted(BUILDERS))
    parser.add_argument("sizing")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    builder = BUILDERS[args.cell]
    try:
        layout = builder.build(cells.load(args.cell, args.sizing))
    except (sizing.SizingError, LayoutError) as err:
        print(f"layout: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
