import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "sram.limits.toml"
KIT = "sky130A"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(Exception):
    """A problem with the kit, the tools or the corner list, stated in one line."""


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


def magicrc():
    rc = pdk_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not rc.is_file():
        raise KitError(f"the {KIT} kit has no Magic start-up file")
    return rc


def require_tools(*names):
    for name in names:
        if shutil.which(name) is None:
            raise KitError(f"{name} is not on PATH")


def locked_corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"no corner list at {Path(path).name}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{Path(path).name} does not parse: {error}") from None
    corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
               for c in data.get("corner", [])]
    if not corners:
        raise KitError(f"{Path(path).name} lists no corner")
    return corners


def corner(name, path=LIMITS):
    for entry in locked_corners(path):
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
