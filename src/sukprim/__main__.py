"""python -m sukprim build [CELL ...] [--out build/gds]"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import pdk, testcells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sukprim")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw test cells into GDS")
    build.add_argument("cells", nargs="*", help="default: every test cell")
    build.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    names = args.cells or sorted(testcells.BUILDERS)
    unknown = [name for name in names if name not in testcells.BUILDERS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in names:
            layout, _ = testcells.build(name)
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
