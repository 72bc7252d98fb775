import argparse
import sys

from .geometry import GeometryError
from .model import inductance, wheeler, winding
from .netlist import read_geometry, write
from .search import search


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m himmel.coil")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("search", help="search the geometry and write coil.sp")
    run.add_argument("--out", required=True)
    run.add_argument("--verbose", action="store_true")
    check = commands.add_parser("wheeler", help="segment sum of the winding against modified Wheeler")
    check.add_argument("--geometry", default="design/coil_geometry.toml")
    arguments = parser.parse_args(argv)

    if arguments.command == "search":
        log = (lambda text: print(text, file=sys.stderr)) if arguments.verbose else None
        chosen = search(log=log)
        write(chosen, arguments.out)
        return 0

    try:
        geometry = read_geometry(arguments.geometry)
        segment = inductance(winding(geometry))
        closed = wheeler(geometry)
    except GeometryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"wheeler_error_pct = {abs(segment / closed - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
