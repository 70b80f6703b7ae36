import argparse
import sys

from .. import build
from . import rules, structure

CHECKS = {"structure": structure.run, "rules": rules.run}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abode_tiles.checks")
    parser.add_argument("build", help="build folder with gds/ and promises/")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell the library builds)")
    parser.add_argument("--only", choices=sorted(CHECKS), action="append", help="run only this check")
    args = parser.parse_args(argv)

    names = args.cells or list(build.CELLS)

    passed = True
    for check in args.only or list(CHECKS):
        passed = CHECKS[check](args.build, names) and passed
    print(f"check-layout: {'pass' if passed else 'FAIL'} ({len(names)} cells: {', '.join(names)})")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
