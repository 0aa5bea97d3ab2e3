import math
import os
import re
import subprocess
from pathlib import Path

from orogate.kit import KitError, require_tools

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"^(Error|ERROR|.*\bfatal\b|.*doAnalyses: .*|.*simulation\(s\) aborted)", re.I)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


class SpiceError(Exception):
    """A simulation that ran badly or printed something that can't be read."""


def number(text, line):
    """One numeric field of an ngspice line (a string or its fields); not a number or not
    finite fails."""
    context = line.strip() if isinstance(line, str) else " ".join(line)
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"not a number in: {context}") from None
    if not math.isfinite(value):
        raise SpiceError(f"not finite in: {context}")
    return value


def parse_figures(text, wanted):
    """Pick the last value printed for each wanted name; every name must be there and numeric."""
    found = {}
    for line in text.splitlines():
        if FATAL.match(line.strip()):
            raise SpiceError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{match.group(1)} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{match.group(1)} is not finite: {match.group(2)}")
        found[match.group(1)] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def run_log(deck, folder, files=None):
    """Run one deck in its own folder with one thread and return what ngspice printed."""
    require_tools("ngspice")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with status {result.returncode} in {folder.name}")
    for line in log.splitlines():
        if FATAL.match(line.strip()):
            raise SpiceError(f"ngspice reported: {line.strip()}")
    return log


def run_deck(deck, folder, wanted, files=None):
    """Run one deck in its own folder with one thread and return the wanted figures."""
    return parse_figures(run_log(deck, folder, files), wanted)


__all__ = ["KitError", "SpiceError", "number", "parse_figures", "run_deck", "run_log"]
