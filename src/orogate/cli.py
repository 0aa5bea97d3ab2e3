import argparse
import sys

from orogate import __version__, size
from orogate.kit import KitError


def build_parser():
    parser = argparse.ArgumentParser(
        prog="orogate",
        description="Sizes, compiles and trims a single-ended 6T SRAM column on sky130A.")
    parser.add_argument("--version", action="version", version=f"orogate {__version__}")
    commands = parser.add_subparsers(dest="command")
    size.add_parser(commands)
    return parser


def join_negative(argv):
    """Let a temperature list that starts with a minus sign follow --temp as its value."""
    joined = []
    index = 0
    while index < len(argv):
        if argv[index] == "--temp" and index + 1 < len(argv):
            joined.append(f"--temp={argv[index + 1]}")
            index += 2
        else:
            joined.append(argv[index])
            index += 1
    return joined


def main(argv=None):
    parser = build_parser()
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(join_negative(argv))
    if getattr(args, "run", None) is None:
        parser.print_help()
        return 2
    try:
        return args.run(args)
    except KitError as error:
        print(f"orogate: {error}", file=sys.stderr)
        return 2
