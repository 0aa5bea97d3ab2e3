import math
import os
import re
import subprocess
from pathlib import Path

from orogate.kit import KitError, require_tools

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"^(Error|ERROR|.*\bfatal\b|.*doAnalyses: .*|.*simulation\(s\) aborted)", re.I)
TOKEN = re.compile(r"@([A-Z][A-Z0-9_]*)@")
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


def fill(template, **tokens):
    """A deck with every @NAME@ of its template replaced; a token left without a value, or
    a value that the template does not use, is an error."""
    used = set(TOKEN.findall(template))
    missing = sorted(used - set(tokens))
    if missing:
        raise SpiceError(f"the deck has no value for @{missing[0]}@")
    unused = sorted(set(tokens) - used)
    if unused:
        raise SpiceError(f"the deck has no token @{unused[0]}@")
    return TOKEN.sub(lambda match: str(tokens[match.group(1)]), template)


def check_log(text, where="ngspice"):
    for line in text.splitlines():
        if FATAL.match(line.strip()):
            raise SpiceError(f"{where} reported: {line.strip()}")


def parse_figures(text, wanted):
    """Pick the last value printed for each wanted name; every name must be there and numeric."""
    check_log(text)
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            found[match.group(1)] = number(match.group(2), line)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def finished(folder, deck, files):
    """The log of an earlier run of the same deck and files in this folder that ended well."""
    try:
        if (folder / "deck.sp").read_text() != deck or not (folder / "done").is_file():
            return None
        if any((folder / name).read_text() != text for name, text in files.items()):
            return None
        return (folder / "ngspice.out").read_text()
    except FileNotFoundError:
        return None


def run_log(deck, folder, files=None, reuse=False):
    """Run one deck in its own folder with one thread and return what ngspice printed.
    With reuse, a folder that holds a finished run of the same deck and files is read
    instead, so a long study that stopped goes on where it stopped.

    stdout is unbuffered and stderr is merged into it, so a note of ngspice stays
    beside the line it belongs to."""
    require_tools("ngspice", "stdbuf")
    folder = Path(folder)
    files = files or {}
    if reuse:
        log = finished(folder, deck, files)
        if log is not None:
            check_log(log, f"ngspice in {folder.name}")
            return log
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "done").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    for name, text in files.items():
        (folder / name).write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.out").write_text(result.stdout)
    check_log(result.stdout, f"ngspice in {folder.name}")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with status {result.returncode} in {folder.name}")
    (folder / "done").write_text("")
    return result.stdout


def run_deck(deck, folder, wanted, files=None):
    return parse_figures(run_log(deck, folder, files), wanted)


__all__ = ["KitError", "SpiceError", "check_log", "fill", "number", "parse_figures", "run_deck", "run_log"]


def run_retried(decks, folder, files=None):
    """Run the first deck in folder and, each time the time step collapses, the next deck
    in folder/retry, folder/retry2 and so on; return the log of the first that finishes.
    Any other error, or a collapse of the last deck, fails."""
    decks = list(decks)
    for index, deck in enumerate(decks):
        path = Path(folder) if index == 0 else Path(folder) / ("retry" if index == 1 else f"retry{index}")
        try:
            return run_log(deck, path, files, reuse=True)
        except SpiceError as error:
            if "timestep too small" not in str(error).lower() or index == len(decks) - 1:
                raise
