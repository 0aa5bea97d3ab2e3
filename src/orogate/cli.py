import argparse
import sys

from orogate import __version__
from orogate.kit import KitError


def build_parser():
    parser = argparse.ArgumentParser(
        prog="orogate",
        description="Sizes, compiles and trims a single-ended 6T SRAM column on sky130A.")
    parser.add_argument("--version", action="version", version=f"orogate {__version__}")
    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    if getattr(args, "run", None) is None:
        parser.print_help()
        return 2
    try:
        return args.run(args)
    except KitError as error:
        print(f"orogate: {error}", file=sys.stderr)
        return 2
