import argparse
import sys
from pathlib import Path

from orogate.kit import ROOT, KitError, pdk_root
from orogate.spice import SpiceError, number, run_log

DECK = ROOT / "benches" / "review" / "x_pumping.sp"
BITCELL = ROOT / "cells" / "bitcell.spice"
FIGURES = ("qb_start", "qb_pair1", "qb_pair5", "qb_pair10", "q_pair10")
VDD = 1.8


def split_runs(text):
    """The figures of the run without and with the clear pulse, each from the one line
    that names its run."""
    runs = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "pumping":
            continue
        if len(fields) != 2 + len(FIGURES):
            raise SpiceError(f"garbled line: {line.strip()}")
        clear = number(fields[1], line)
        if clear in runs:
            raise SpiceError(f"a second run with the clear at {clear:g} V: {line.strip()}")
        runs[clear] = dict(zip(FIGURES, (number(field, line) for field in fields[2:])))
    for clear in (0.0, VDD):
        if clear not in runs:
            raise SpiceError(f"the x pumping run printed no result with the clear at {clear:g} V")
    if len(runs) != 2:
        raise SpiceError("the x pumping run printed a run that was not asked for")
    return runs[0.0], runs[VDD]


def kept(figures, vdd=VDD):
    """The idle stored 1 survives when Q stays above and QB below half the supply after ten pairs."""
    return figures["q_pair10"] > vdd / 2 and figures["qb_pair10"] < vdd / 2


def run_x_pumping(bitcell, folder):
    pdk_root()
    try:
        cell = Path(bitcell).read_text()
    except FileNotFoundError:
        raise KitError(f"no bitcell netlist at {bitcell}") from None
    return split_runs(run_log(DECK.read_text(), folder, {"bitcell.inc": cell}))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m orogate.review")
    parser.add_argument("--bitcell", default=str(BITCELL))
    parser.add_argument("--folder", default="build/review/x_pumping")
    args = parser.parse_args(argv)
    try:
        plain, cleared = run_x_pumping(args.bitcell, args.folder)
    except (KitError, SpiceError) as error:
        print(f"orogate: {error}", file=sys.stderr)
        return 2
    print("run            QB start  QB pair 1  QB pair 5  QB pair 10  Q pair 10  stored 1")
    for name, figures in (("no clear", plain), ("clear after 0", cleared)):
        print(f"{name:13}  {figures['qb_start']:8.3f}  {figures['qb_pair1']:9.3f}  "
              f"{figures['qb_pair5']:9.3f}  {figures['qb_pair10']:10.3f}  "
              f"{figures['q_pair10']:9.3f}  {'kept' if kept(figures) else 'lost'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
