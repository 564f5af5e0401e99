"""python -m sukprim build [CELL ...] [--out build/gds]"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import bandgap, pdk, testcells

# blocks of scref, built with the test cells
BLOCKS = {"bandgap": bandgap.bandgap}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sukprim")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw test cells and blocks into GDS")
    build.add_argument("cells", nargs="*", help="default: every test cell and block")
    build.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    builders = {**testcells.BUILDERS, **BLOCKS}
    names = args.cells or sorted(builders)
    unknown = [name for name in names if name not in builders]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in names:
            layout = pdk.new_layout()
            builders[name](layout.create_cell(name))
            options = db.SaveLayoutOptions()
            options.write_timestamp = False
            layout.write(str(out / f"{name}.gds"), options)
            print(f"{out / name}.gds")
    except pdk.KitError as error:
        print(f"sukprim: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
