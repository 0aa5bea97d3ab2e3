import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "sram.limits.toml"
CELLS = ROOT / "design" / "cells.toml"
KIT = "sky130A"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(Exception):
    """A problem with the kit, the tools, the corner list or the sizes, stated in one line."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def lib_section(self, mismatch=False):
        return f"{self.process}_mm" if mismatch else self.process


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"PDK_ROOT holds no {KIT} kit")
    return path


def model_lib():
    lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise KitError(f"the {KIT} kit has no combined ngspice model library")
    return lib


def lib_line(section):
    return f'.lib "{model_lib()}" {section}'


def magicrc():
    rc = pdk_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not rc.is_file():
        raise KitError(f"the {KIT} kit has no Magic start-up file")
    return rc


def require_tools(*names):
    for name in names:
        if shutil.which(name) is None:
            raise KitError(f"{name} is not on PATH")


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"there is no {path.name}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path.name} does not parse: {error}") from None


def locked_corners(path=LIMITS):
    data = read_toml(path)
    corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
               for c in data.get("corner", [])]
    if not corners:
        raise KitError(f"{Path(path).name} lists no corner")
    return corners


def limit(row, bound, path=LIMITS):
    """The min or max of a row of the specification."""
    rows = [spec for spec in read_toml(path).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise KitError(f"{Path(path).name} has {len(rows)} rows named {row}, not one")
    value = rows[0].get(bound)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise KitError(f"the row {row} of {Path(path).name} has no numeric {bound}")
    return float(value)


def cell_sizes(cell, path=CELLS):
    table = read_toml(path).get(cell)
    if not isinstance(table, dict) or not table:
        raise KitError(f"{Path(path).name} has no [{cell}] table")
    return table


def size_value(sizes, name, cell="bitcell"):
    value = sizes.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
        raise KitError(f"the {cell} size {name} is missing or not a positive number")
    return float(value)


# cold crossings of the specification's ranges that the locked list leaves out
CROSSINGS = (Corner("ss_1v98_m40", "ss", 1.98, -40.0), Corner("fs_1v98_m40", "fs", 1.98, -40.0))


def corner(name, path=LIMITS):
    for entry in (*locked_corners(path), *CROSSINGS):
        if entry.name == name:
            return entry
    raise KitError(f"unknown corner {name}")


def parse_process_list(text):
    names = [part.strip() for part in text.split(",")]
    if not any(names):
        raise KitError("the corner list is empty")
    if not all(names):
        raise KitError(f"the corner list {text!r} has an empty entry")
    for name in names:
        if name not in PROCESSES:
            raise KitError(f"unknown corner {name}; the kit has {', '.join(PROCESSES)}")
    return names
