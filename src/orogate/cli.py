import argparse
import sys
from functools import partial

from orogate import __version__, coldhold, column, compile as compiler, netlist, periphery, retention, size, study
from orogate import sense
from orogate.kit import KitError

UNWRITTEN = {"trim": "choose the boost trim code of each corner",
             "spec": "run sign-off and render the datasheet"}


def build_parser():
    parser = argparse.ArgumentParser(
        prog="orogate",
        description="Sizes, compiles and trims a single-ended 6T SRAM column on sky130A.")
    parser.add_argument("--version", action="version", version=f"orogate {__version__}")
    commands = parser.add_subparsers(dest="command")
    size.add_parser(commands)
    study.add_parser(commands)
    periphery.add_parser(commands)
    netlist.add_parser(commands)
    coldhold.add_parser(commands)
    retention.add_parser(commands)
    compiler.add_parser(commands)
    column.add_parser(commands)
    sense.add_parser(commands)
    for name, purpose in UNWRITTEN.items():
        command = commands.add_parser(name, help=f"{purpose} (not written yet)")
        command.set_defaults(run=partial(not_written, name))
    return parser


def not_written(name, args):
    print(f"orogate {name}: not written yet", file=sys.stderr)
    return 2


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
    args, extra = parser.parse_known_args(join_negative(argv))
    if extra and args.command not in UNWRITTEN:
        parser.error(f"unrecognized arguments: {' '.join(extra)}")
    if getattr(args, "run", None) is None:
        parser.print_help()
        return 2
    try:
        return args.run(args)
    except KitError as error:
        print(f"orogate: {error}", file=sys.stderr)
        return 2
