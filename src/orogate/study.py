import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

from tqdm import tqdm

from orogate import mismatch
from orogate.kit import (CROSSINGS, ROOT, KitError, cell_sizes, corner, lib_line, limit, locked_corners,
                         size_value)
from orogate.netlist import BITCELL_SIZES, MODELS, bitcell_schematic, device, diffusion
from orogate.periphery import KeeperPoint, header_fingers, header_sizes, keeper_corner
from orogate.spice import SpiceError, fill, number, parse_figures, run_log

STUDY = ROOT / "benches" / "study"
SWEEP_CSV = ROOT / "design" / "bitcell_sweep.csv"
CONFIRM_CSV = ROOT / "design" / "bitcell_mismatch.csv"
ROWS = 32
CWIRE_FF = 1.10
SIZE_KEYS = BITCELL_SIZES

# candidates around the trade-off of the cold hold against the hot read of a stored 0
WP = (1.0, 1.26)
LP1 = (0.4, 0.5)
LP2 = (0.25,)
MN3 = ((0.42, 0.15), (0.42, 0.18))
MN4 = ((0.84, 0.2), (1.0, 0.15), (1.0, 0.2))
MN5 = ((0.84, 0.2), (1.0, 0.2))
FOOTER = ((0.42, 0.15),)

READ_CORNERS = ("sf_1v62_m40", "tt_1v80_27", "ss_1v62_85", "fs_1v62_85")
KEEPER_SCREEN = ("sf_1v62_m40", "tt_1v80_85")
LEAK_CORNER = "tt_1v80_85"
SCREEN_HOLDS = ("ss_1v62_85", "ss_1v62_m40", "sf_1v62_m40", "fs_1v98_85", "ff_1v98_m40",
                "ss_1v98_m40", "fs_1v98_m40")
CONFIRM_HOLDS = ("ss_1v62_85", "ss_1v62_m40", "sf_1v62_m40", "fs_1v98_85", "ff_1v98_m40")
CONFIRM_SEEDS = tuple(range(1, 21))
READ_MC_CORNERS = ("ss_1v62_85", "fs_1v62_85", "sf_1v62_m40")
WRITE_MC_CORNERS = ("fs_1v62_m40", "fs_1v62_85")
MC_SAMPLES = 256
MC_CELLS_PER_RUN = 64
COLD = ("ss_1v62_m40", "sf_1v62_m40", "fs_1v62_m40", "ff_1v98_m40", "ss_1v98_m40", "fs_1v98_m40")
LONG_CELLS = 16

WRITE_LIMIT_NS = limit("write_time_corners", "max")
# The hold margin and the leakage reduction also depend on the keeper, which is chosen
# after the cell, so the cell is held to a retention voltage at sf_1v62_m40 that leaves
# the margin of the specification below the idle rail there of the 0.42/1.0 hvt PMOS
# keeper of the cell drawn before the resize (0.917 V).
RETENTION_TARGET_V = 0.797
WINDOW_NS = 10.0
WL_HALF_NS = 0.525
SETTLED = 0.1
CHUNK = 20

CHARGE_TOLERANCE = 0.05
WRITE_TOLERANCE_NS = 0.02
HOLD_TOLERANCE_V = 0.01
# the sweep's time steps of up to 10 ps put the peak of Q about 5 mV high on the drawn cell
READ_TOLERANCE_V = 0.01

POINT_KEYS = {
    "read": ("boost", "qpeak", "qbmin", "qend", "blb"),
    "write": ("value", "rail", "last", "qstart", "qbstart", "qend", "qbend"),
}
VARIANTS = {"read": ("boost",), "write": ("value",)}
COUNTS = {"read": 2, "write": 2}
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op started", re.I)


@dataclass(frozen=True, order=True)
class Size:
    wp: float
    lp1: float
    lp2: float
    wn3: float
    ln3: float
    wn4: float
    ln4: float
    wn5: float
    ln5: float
    wf: float
    lf: float

    @classmethod
    def of(cls, values):
        return cls(**{name: float(values[name]) for name in SIZE_KEYS})

    # the outline of cells/bitcell.tcl
    @property
    def width(self):
        return max(1.95, 1.275 + self.ln5 + max(self.wn3, self.wn4), 0.995 + self.ln5 + self.wf,
                   1.21 + self.lp1 + self.lp2)

    @property
    def height(self):
        return 2.36 + self.wp + self.wn5 + self.ln3 + self.ln4 + self.lf

    @property
    def area(self):
        return self.width * self.height

    def values(self):
        return {name: getattr(self, name) for name in SIZE_KEYS}

    def key(self):
        return tuple(round(getattr(self, name), 3) for name in SIZE_KEYS)

    def label(self):
        return (f"MP1 {self.wp:g}/{self.lp1:g} MP2 {self.wp:g}/{self.lp2:g} MN3 {self.wn3:g}/{self.ln3:g} "
                f"MN4 {self.wn4:g}/{self.ln4:g} MN5 {self.wn5:g}/{self.ln5:g} MN6 {self.wf:g}/{self.lf:g}")


@dataclass(frozen=True)
class Figure:
    value: float
    where: str


@dataclass(frozen=True)
class Row:
    size: Size
    read_upsets: int
    read_margin: Figure
    read_qbmin: Figure
    read_blb: Figure
    write_time: Figure
    hold_margin: Figure
    retention: Figure
    reduction: float
    errors: int
    screen: object = None
    crossing: object = None

    @property
    def read_ok(self):
        return self.read_upsets == 0

    @property
    def write_ok(self):
        return write_ok(self.write_time.value)

    @property
    def retention_ok(self):
        return self.errors == 0 and self.retention.value <= RETENTION_TARGET_V

    @property
    def nominal_ok(self):
        return self.read_ok and self.write_ok and self.retention_ok

    @property
    def hold_ok(self):
        return self.screen is not None and self.screen.flips == 0

    @property
    def passed(self):
        return self.nominal_ok and self.hold_ok

    def failures(self):
        checks = (("read", self.read_ok), ("write", self.write_ok), ("retention", self.retention_ok),
                  ("hold", self.hold_ok))
        return [name for name, ok in checks if not ok]


def sweep():
    return [Size(wp, lp1, lp2, wn3, ln3, wn4, ln4, wn5, ln5, wf, lf)
            for wp, lp1, lp2, (wn3, ln3), (wn4, ln4), (wn5, ln5), (wf, lf)
            in product(WP, LP1, LP2, MN3, MN4, MN5, FOOTER)]


def drawn():
    return Size.of(cell_sizes("bitcell"))


# criteria

def read_upset(qend, vdd):
    """A read of a stored 0 upsets the cell when Q settles above VDD/2 after WL falls."""
    return qend > vdd / 2


def read_margin(qpeak, vdd):
    return vdd / 2 - qpeak


def write_time_ns(point):
    """WL at VDD/2 to both nodes within 10 % of their rails, 10 ns when that is never seen."""
    rail = point["rail"]
    if point["value"] == 1:
        started = point["qstart"] < point["qbstart"]
        done = point["qend"] >= (1 - SETTLED) * rail and point["qbend"] <= SETTLED * rail
    else:
        started = point["qstart"] > point["qbstart"]
        done = point["qend"] <= SETTLED * rail and point["qbend"] >= (1 - SETTLED) * rail
    if not started or not done:
        return WINDOW_NS
    return min(WINDOW_NS, max(0.0, point["last"] * 1e9 - WL_HALF_NS))


def write_ok(t_write_ns):
    return t_write_ns <= WRITE_LIMIT_NS


def worst(figures, larger_is_worse):
    """The worst of a list of figures; the first one wins a tie."""
    if not figures:
        raise SpiceError("no figure to pick the worst from")
    pick = figures[0]
    for figure in figures[1:]:
        if (figure.value > pick.value) if larger_is_worse else (figure.value < pick.value):
            pick = figure
    return pick


def screen_key(row):
    """Flips at the locked conditions, then at the crossings, then the highest QB of a kept 1."""
    def part(found):
        if found is None:
            return (float("inf"), float("inf"))
        return (found.flips, -1.0 if found.highest_low is None else found.highest_low)
    return (*part(row.screen)[:1], *part(row.crossing)[:1], part(row.screen)[1])


def choose(rows):
    """The smallest passing cell and the next; on equal area the fewer flips at the crossings,
    then the lower QB of a kept 1."""
    passing = sorted((row for row in rows if row.passed),
                     key=lambda row: (round(row.size.area, 6), screen_key(row), row.size))
    return passing[:2]


def best(rows):
    """Where no size passes: of the sizes that meet the nominal criteria and were screened, the one
    with the fewest flips, then the smaller area."""
    usable = [row for row in rows if row.nominal_ok and row.screen is not None]
    return sorted(usable, key=lambda row: (screen_key(row), round(row.size.area, 6), row.size))[:2]


# decks

def size_vectors(sizes):
    """Control lines that set the size vectors and their count."""
    if not sizes:
        raise KitError("no size to simulate")
    lines = []
    for name in SIZE_KEYS:
        # ngspice can't index a vector of one value, so the last value is repeated
        values = [f"{getattr(size, name):g}" for size in sizes]
        lines.append(f"compose {name}s values {' '.join(values + values[-1:])}")
    lines.append(f"let count = {len(sizes)}")
    return "\n".join(lines)


def size_loop():
    """Control lines that set the parameters to the sizes of entry i."""
    lines = [f"  let {name}v = {name}s[i]" for name in SIZE_KEYS]
    lines += [f"  alterparam {name} = $&{name}v" for name in SIZE_KEYS]
    return "\n".join(lines)


def size_fields():
    return " ".join(f"{name}=$&{name}v" for name in SIZE_KEYS)


def study_cell():
    """The bitcell with its sizes as parameters and estimated junctions."""
    return bitcell_schematic({name: f"{{{name}}}" for name in SIZE_KEYS}, "bitcell_study", estimated=True,
                             title="* bitcell of the sizing study, written by orogate study")


def bitline_load(rows=ROWS):
    """Subcircuit of the bitline seen by the accessed cell, written into each run folder."""
    predischarge = cell_sizes("predischarge")
    width = size_value(predischarge, "width", "predischarge")
    length = size_value(predischarge, "length", "predischarge")
    lines = [f"* bitline of a {rows}-row column, written by orogate study",
             "* wiring, the pre-discharge NMOS, a sense inverter estimate and the MN5 drains of the",
             "* idle cells, whose X sits at QB = 0 through MN4 (idle cells store 1)",
             ".subckt bitline BLB PD VDD VSS",
             f"cwire BLB VSS {{{rows}*cwire}}",
             device("xpd", "BLB", "PD", "VSS", "VSS", MODELS["nfet"], width, length, **diffusion(width)),
             device("xsn", "SO", "BLB", "VSS", "VSS", MODELS["nfet"], 1.0, 0.15, **diffusion(1.0)),
             device("xsp", "SO", "BLB", "VDD", "VDD", MODELS["pfet"], 0.42, 0.15, **diffusion(0.42))]
    for row in range(1, rows):
        lines.append(device(f"xidle{row}", "BLB", "VSS", "VSS", "VSS", MODELS["nfetlvt"], "{wn5}", "{ln5}",
                            **diffusion("{wn5}")))
    lines.append(".ends bitline")
    return "\n".join(lines) + "\n"


def corner_values(where, mismatch_section=False):
    return {"LIB": lib_line(where.lib_section(mismatch_section)), "TEMP": f"{where.temp:g}",
            "VDD": f"{where.vdd:g}"}


def first_size(size):
    """The parameters of a size as a .param line, for the size that a loop starts from."""
    return " ".join(f"{name}={getattr(size, name):g}" for name in SIZE_KEYS)


def deck(bench, where, sizes, cwire_ff=CWIRE_FF):
    template = (STUDY / f"{bench}.sp").read_text()
    values = dict(corner_values(where), SIZES=size_vectors(sizes), FIRST=first_size(sizes[0]),
                  ALTER=size_loop(), FIELDS=size_fields(), CWIRE=f"{cwire_ff:g}f")
    return fill(template, **values)


# ngspice output

def parse_points(text, bench):
    """Read the point lines that a study deck echoes, one dict of numbers per line.

    Each point also counts the solver fallbacks that ngspice noted since the point before
    it, which needs the log in the order ngspice wrote it (see spice.run_log).
    """
    expected = set(SIZE_KEYS + POINT_KEYS[bench])
    points = []
    fallbacks = 0
    for line in text.splitlines():
        if FALLBACK.search(line):
            fallbacks += 1
            continue
        fields = line.split()
        if not fields or fields[0] != bench:
            continue
        values = {}
        for field in fields[1:]:
            name, sign, text_value = field.partition("=")
            if not sign or name in values:
                raise SpiceError(f"garbled {bench} line: {line.strip()}")
            values[name] = number(text_value, line)
        if set(values) != expected:
            raise SpiceError(f"garbled {bench} line: {line.strip()}")
        values["fallback"] = fallbacks
        fallbacks = 0
        points.append(values)
    if not points:
        raise SpiceError(f"the {bench} run printed no point")
    if fallbacks:
        raise SpiceError(f"the {bench} run needed a solver fallback after its last point")
    return points


def by_size(points, bench, sizes):
    """Group points by size and check that each size has exactly its variants, once each."""
    grouped = {size.key(): [] for size in sizes}
    for point in points:
        key = tuple(round(point[name], 3) for name in SIZE_KEYS)
        if key not in grouped:
            raise SpiceError(f"the {bench} run printed a size that was not asked for: {key}")
        grouped[key].append(point)
    for size in sizes:
        group = grouped[size.key()]
        variants = {tuple(round(point[name], 3) for name in VARIANTS[bench]) for point in group}
        if len(group) != COUNTS[bench] or len(variants) != COUNTS[bench]:
            raise SpiceError(f"the {bench} run printed {len(group)} points for {size.label()}, "
                             f"expected {COUNTS[bench]} different ones")
    return grouped


# figures

READ_LEVELS = {"WL=VDD": 0, "WL+0.19": 1}


def read_label(where, point):
    return f"{where.name} {'WL+0.19' if point['boost'] else 'WL=VDD'}"


def read_case(label):
    """The corner name and boost flag of a read figure's label."""
    fields = label.split()
    if len(fields) != 2 or fields[1] not in READ_LEVELS:
        raise SpiceError(f"not the label of a read: {label!r}")
    return fields[0], READ_LEVELS[fields[1]]


def write_label(where, point):
    return f"{where.name} write {int(point['value'])}"


def nominal_rows(sizes, results, keepers):
    """One row per size with the worst figure of each nominal criterion. keepers holds the keeper
    point of each size (by key) and corner."""
    rows = []
    for size in sizes:
        margins, qbmins, blbs, times = [], [], [], []
        upsets = 0
        for (bench, name), grouped in results.items():
            where = corner(name)
            for point in grouped[size.key()]:
                if bench == "read":
                    label = read_label(where, point)
                    margins.append(Figure(read_margin(point["qpeak"], where.vdd), label))
                    qbmins.append(Figure(point["qbmin"], label))
                    blbs.append(Figure(point["blb"], label))
                    upsets += read_upset(point["qend"], where.vdd)
                else:
                    times.append(Figure(write_time_ns(point), write_label(where, point)))
        points = keepers[size.key()]
        missing = [name for name in KEEPER_SCREEN if name not in points]
        if missing:
            raise SpiceError(f"no keeper run of {size.label()} at {missing[0]}")
        hold = worst([Figure(points[name].margin * 1e3, name) for name in KEEPER_SCREEN], False)
        retention = Figure(points[KEEPER_SCREEN[0]].retention, KEEPER_SCREEN[0])
        errors = sum(points[name].errors for name in KEEPER_SCREEN)
        rows.append(Row(size, upsets, worst(margins, False), worst(qbmins, False), worst(blbs, False),
                        worst(times, True), hold, retention, points[LEAK_CORNER].reduction, errors))
    return rows


def screened(row, counts):
    """The row with the worst hold counts of the screen, apart for the locked corners and the crossings."""
    crossing_names = {entry.name for entry in CROSSINGS}
    locked = [found for name, found in counts.items() if name not in crossing_names]
    crossing = [found for name, found in counts.items() if name in crossing_names]
    pick = None
    for found in locked:
        pick = found if pick is None else mismatch.worse(pick, found)
    cross = None
    for found in crossing:
        cross = found if cross is None else mismatch.worse(cross, found)
    return replace(row, screen=pick, crossing=cross)


CSV_HEADER = (",".join(f"{name}_um" for name in SIZE_KEYS) + ",width_um,height_um,area_um2,"
              "read_upsets,read_margin_mv,read_qbmin_v,read_qbmin_where,read_blb_v,read_blb_where,"
              "write_ns,write_where,hold_margin_mv,hold_margin_where,retention_v,reduction,pattern_errors,"
              "screen_cells,screen_flips,screen_highest_qb_v,screen_where,crossing_cells,crossing_flips,"
              "crossing_highest_qb_v,crossing_where,passed")


def count_fields(found):
    if found is None:
        return ["", "", "", ""]
    highest = "" if found.highest_low is None else f"{found.highest_low:.3f}"
    return [str(found.cells), str(found.flips), highest, found.where]


def csv_text(rows, command):
    lines = [f"# generated by {command}; do not edit", CSV_HEADER]
    for row in rows:
        size = row.size
        lines.append(",".join(
            [f"{getattr(size, name):g}" for name in SIZE_KEYS]
            + [f"{size.width:.3f}", f"{size.height:.3f}", f"{size.area:.3f}",
               str(row.read_upsets), f"{row.read_margin.value * 1e3:.1f}",
               f"{row.read_qbmin.value:.3f}", row.read_qbmin.where,
               f"{row.read_blb.value:.3f}", row.read_blb.where,
               f"{row.write_time.value:.3f}", row.write_time.where,
               f"{row.hold_margin.value:.1f}", row.hold_margin.where, f"{row.retention.value:.3f}",
               f"{row.reduction:.3f}", str(row.errors)]
            + count_fields(row.screen) + count_fields(row.crossing) + ["yes" if row.passed else "no"]))
    return "\n".join(lines) + "\n"


TABLE_HEADER = ("  wp  lp1  lp2   MN3        MN4        MN5        area  upsets QBmin  t_w ns  hold mV  red.  "
                "flips  cross  QB max  result")


def format_row(row):
    size = row.size
    result = "pass" if row.passed else "fail " + ",".join(row.failures())
    flips = "-" if row.screen is None else str(row.screen.flips)
    cross = "-" if row.crossing is None else str(row.crossing.flips)
    highest = "-" if row.screen is None or row.screen.highest_low is None else f"{row.screen.highest_low:.3f}"
    return (f"{size.wp:4g} {size.lp1:4g} {size.lp2:4g}  {size.wn3:4g}/{size.ln3:<4g}  {size.wn4:4g}/{size.ln4:<4g}  "
            f"{size.wn5:4g}/{size.ln5:<4g}  {size.area:6.2f}  {row.read_upsets:5d}  {row.read_qbmin.value:5.3f}  "
            f"{row.write_time.value:6.3f}  {row.hold_margin.value:7.1f}  {row.reduction:5.3f}  {flips:>5}  "
            f"{cross:>5}  {highest:>6}  {result}")


# runs

def study_files(cell=None):
    """The cell and bitline of a study deck; cell replaces the parametrised cell, for
    an extracted one."""
    return {"bitcell_study.spice": cell or study_cell(), "bitline.inc": bitline_load()}


def as_study_cell(extracted):
    """An extracted bitcell netlist under the subcircuit name of the study decks."""
    return mismatch.cell_text(extracted=extracted).replace(".subckt cell ", ".subckt bitcell_study ", 1) \
        .replace(".ends cell", ".ends bitcell_study")


def run_job(bench, name, index, chunk, folder, cwire_ff):
    text = deck(bench, corner(name), chunk, cwire_ff)
    log = run_log(text, Path(folder) / f"{bench}_{name}_{index}", study_files(), reuse=True)
    return parse_points(log, bench)


def jobs(sizes, corners_by_bench):
    chunks = [sizes[start:start + CHUNK] for start in range(0, len(sizes), CHUNK)]
    return [(bench, name, index, chunk)
            for bench, names in corners_by_bench.items() for name in names
            for index, chunk in enumerate(chunks)]


def run_pool(label, work, workers):
    """Run the functions of work ({key: function}) on a pool of threads; results by key."""
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function): key for key, function in work.items()}
        for future in tqdm(as_completed(futures), total=len(futures), desc=label, unit="run"):
            results[futures[future]] = future.result()
    return results


def keeper_cell(size):
    """The cell at one size, named bitcell, for the column of the keeper run."""
    return bitcell_schematic(size.values(), "bitcell", estimated=True, title="* bitcell of the study")


def keeper_point(size, name, folder):
    fingers = header_fingers()
    keeper_width, keeper_length = header_sizes()[3:]
    job = (corner(name), keeper_cell(size), Path(folder), (keeper_length,), fingers, keeper_width, None)
    try:
        (point,) = keeper_corner(job)
    except SpiceError as error:
        # a pattern broken at the leakage corner fails this size, not the study
        if "stored pattern is broken" not in str(error):
            raise
        return KeeperPoint(name, keeper_length, math.nan, math.nan, math.nan, 1, math.nan)
    return point


def run_nominal(sizes, folder, workers, cwire_ff=CWIRE_FF):
    """Read, write and keeper runs of every size: one row per size."""
    every = tuple(entry.name for entry in (*locked_corners(), *CROSSINGS))
    work = {job[:3]: (lambda job=job: run_job(*job, folder, cwire_ff))
            for job in jobs(sizes, {"read": READ_CORNERS, "write": every})}
    for size in sizes:
        for name in KEEPER_SCREEN:
            work[("keeper", size.key(), name)] = (
                lambda size=size, name=name: keeper_point(size, name, Path(folder) / "keeper" / label_of(size)))
    found = run_pool("nominal", work, workers)
    points = {}
    keepers = {size.key(): {} for size in sizes}
    for key, result in found.items():
        if key[0] == "keeper":
            keepers[key[1]][key[2]] = result
        else:
            points.setdefault(key[:2], []).extend(result)
    results = {key: by_size(found_points, key[0], sizes) for key, found_points in sorted(points.items())}
    return nominal_rows(sizes, results, keepers), results


def label_of(size):
    return "_".join(f"{getattr(size, name):g}" for name in SIZE_KEYS)


def screen_holds(rows, folder, workers):
    """The mismatch hold screen of every row that meets the nominal criteria."""
    work = {}
    for row in rows:
        if not row.nominal_ok:
            continue
        cell = mismatch.cell_text(row.size.values())
        for name in SCREEN_HOLDS:
            where = corner(name)
            hold = mismatch.Hold(where, where.vdd, 1)
            work[(row.size.key(), name)] = (
                lambda hold=hold, cell=cell, path=Path(folder) / label_of(row.size) / name:
                mismatch.hold_count(hold, cell, (1,), path, 1))
    found = run_pool("hold screen", work, workers)
    screened_rows = []
    for row in rows:
        counts = {name: found[(row.size.key(), name)] for name in SCREEN_HOLDS
                  if (row.size.key(), name) in found}
        screened_rows.append(screened(row, counts) if counts else row)
    return screened_rows


# confirmation of a chosen size

@dataclass(frozen=True)
class Confirmed:
    size: Size
    holds: dict
    idle_rails: dict
    factor: object
    factor_where: str
    reads: dict
    writes: dict
    flips: dict


def hold_conditions(idle_rails):
    """Every hold condition of the confirmation: each corner at VC = VDD and at its idle rail,
    for both stored values."""
    conditions = []
    for entry in (*locked_corners(), *CROSSINGS):
        for rail in (entry.vdd, idle_rails[entry.name]):
            for stored in (1, 0):
                conditions.append(mismatch.Hold(entry, round(rail, 4), stored))
    return conditions


def seeds_of(hold):
    if hold.stored == 1 and hold.corner.name in CONFIRM_HOLDS:
        return CONFIRM_SEEDS
    return (1,)


def mc_cells(bench, count):
    """Instance, start and print lines of count mismatched cells on their own bitlines."""
    lines, printed = [], []
    for index in range(count):
        if bench == "read_mc":
            for tag, wl in (("n", "wl"), ("b", "wlb")):
                cell = f"{tag}{index}"
                lines += [f"xc{cell} bl{cell} {wl} wa wab vdd vdd 0 bitcell_study",
                          f"xl{cell} bl{cell} pd vdd 0 bitline",
                          f".nodeset v(xc{cell}.q)=0 v(xc{cell}.qb)={{vdd}}"]
                printed += [f"meas tran qpeak max v(xc{cell}.q) from=0.5n to=12n",
                            f"meas tran qbmin min v(xc{cell}.qb) from=0.5n to=6n",
                            f"meas tran qend find v(xc{cell}.q) at=12n",
                            f"meas tran blb find v(bl{cell}) at=5.525n",
                            f"echo mcread {index} {int(tag == 'b')} $&qpeak $&qbmin $&qend $&blb"]
        else:
            for value, cell, wa, wab, rail in ((1, f"one{index}", "sel", "z", "vc1"),
                                               (0, f"zero{index}", "z", "sel", "vc0")):
                start = "v(xc{0}.q)=0 v(xc{0}.qb)={{vdd-droop}}" if value else "v(xc{0}.q)={{vdd}} v(xc{0}.qb)=0"
                lines += [f"xc{cell} bl{cell} wl {wa} {wab} {rail} vdd 0 bitcell_study",
                          f"xl{cell} bl{cell} pd vdd 0 bitline",
                          ".ic " + start.format(cell)]
                rail_vector = "rail1" if value else "rail0"
                if value:
                    late = (f"let late = time * open * ((v(xc{cell}.q) lt 0.9 * rail1) | "
                            f"(v(xc{cell}.qb) gt 0.1 * rail1))")
                else:
                    late = (f"let late = time * open * ((v(xc{cell}.q) gt 0.1 * rail0) | "
                            f"(v(xc{cell}.qb) lt 0.9 * rail0))")
                printed += [late, "let last = vecmax(late)",
                            f"meas tran qstart find v(xc{cell}.q) at=0.5n",
                            f"meas tran qbstart find v(xc{cell}.qb) at=0.5n",
                            f"meas tran qend find v(xc{cell}.q) at=10.525n",
                            f"meas tran qbend find v(xc{cell}.qb) at=10.525n",
                            f"echo mcwrite {index} {value} $&{rail_vector} $&last $&qstart $&qbstart $&qend $&qbend"]
    return "\n".join(lines), "\n".join(printed)


MC_FIELDS = {"read_mc": ("mcread", ("boost", "qpeak", "qbmin", "qend", "blb")),
             "write_mc": ("mcwrite", ("value", "rail", "last", "qstart", "qbstart", "qend", "qbend"))}


def parse_mc(text, bench, count):
    """The points of every cell of a Monte Carlo read or write run, each variant exactly once."""
    keyword, names = MC_FIELDS[bench]
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != keyword:
            continue
        if len(fields) != 2 + len(names):
            raise SpiceError(f"garbled {keyword} line: {line.strip()}")
        index = int(number(fields[1], line))
        point = dict(zip(names, (number(field, line) for field in fields[2:])))
        key = (index, int(point[names[0]]))
        if key in found or not 0 <= index < count or key[1] not in (0, 1):
            raise SpiceError(f"a repeated or unexpected {keyword} line: {line.strip()}")
        found[key] = point
    if len(found) != 2 * count:
        raise SpiceError(f"the {bench} run printed {len(found)} of {2 * count} points")
    return [found[key] for key in sorted(found)]


def mc_run(bench, size, where, seed, count, folder, cwire_ff=CWIRE_FF):
    cells, printed = mc_cells(bench, count)
    text = fill((STUDY / f"{bench}.sp").read_text(), **corner_values(where, True), SEED=seed,
                CWIRE=f"{cwire_ff:g}f", FIRST=first_size(size), CELLS=cells, PRINT=printed)
    return parse_mc(run_log(text, folder, study_files(), reuse=True), bench, count)


def mc_figures(bench, points, where):
    """Upsets and the lowest QB of Monte Carlo reads, or the slowest Monte Carlo write."""
    if bench == "read_mc":
        upsets = sum(read_upset(point["qend"], where.vdd) for point in points)
        return {"samples": len(points) // 2, "upsets": upsets,
                "qbmin": worst([Figure(point["qbmin"], where.name) for point in points], False).value}
    times = [write_time_ns(point) for point in points]
    return {"samples": len(points) // 2, "slowest_ns": max(times),
            "late": sum(not write_ok(value) for value in times)}


def confirm(size, folder, workers, with_flips, cwire_ff=CWIRE_FF):
    """Every hold condition under mismatch, the mismatch factor margin, the Monte Carlo reads and
    writes and, where asked, the flip levels of the cold corners of one size."""
    folder = Path(folder) / label_of(size)
    cell = mismatch.cell_text(size.values())
    rails = run_pool("idle rails", {entry.name: (lambda name=entry.name: keeper_point(size, name, folder / "keeper"))
                                    for entry in (*locked_corners(), *CROSSINGS)}, workers)
    broken = sorted(name for name, point in rails.items() if point.errors)
    if broken:
        raise SpiceError(f"the keeper column of {label_of(size)} lost its pattern at {', '.join(broken)}")
    idle_rails = {name: point.idle_rail for name, point in rails.items()}

    work = {}
    for hold in hold_conditions(idle_rails):
        for seed in seeds_of(hold):
            path = folder / "hold" / f"{hold.corner.name}_{hold.rail:g}_{hold.stored}" / f"seed{seed}"
            work[(hold, seed)] = (lambda hold=hold, seed=seed, path=path: seed_count(hold, cell, seed, path))
    for bench, names in (("read_mc", READ_MC_CORNERS), ("write_mc", WRITE_MC_CORNERS)):
        for name in names:
            for seed in range(1, MC_SAMPLES // MC_CELLS_PER_RUN + 1):
                path = folder / bench / name / f"seed{seed}"
                work[(bench, name, seed)] = (lambda bench=bench, name=name, seed=seed, path=path:
                                             mc_run(bench, size, corner(name), seed, MC_CELLS_PER_RUN, path,
                                                    cwire_ff))
    found = run_pool("confirm", work, workers)

    holds = {}
    for key, result in found.items():
        if isinstance(key[0], mismatch.Hold):
            holds.setdefault(key[0], []).append(result)
    holds = {hold: mismatch.merge(results) for hold, results in holds.items()}
    reads, writes = {}, {}
    for bench, names, target in (("read_mc", READ_MC_CORNERS, reads), ("write_mc", WRITE_MC_CORNERS, writes)):
        for name in names:
            points = [point for key, result in found.items() if key[:2] == (bench, name) for point in result]
            target[name] = mc_figures(bench, points, corner(name))

    # the factor search runs where the kept stored 1 of a locked corner sits highest at VC = VDD
    locked_names = {entry.name for entry in locked_corners()}
    candidates = [(hold, found_count) for hold, found_count in holds.items()
                  if hold.stored == 1 and hold.rail == hold.corner.vdd and hold.corner.name in locked_names]
    hardest = max(candidates, key=lambda item: (item[1].flips,
                                                -1.0 if item[1].highest_low is None else item[1].highest_low))[0]

    def flipped(factor):
        found_count = mismatch.hold_count(hardest, cell, (1,), folder / "factor" / hardest.corner.name, 1,
                                          factor=factor)
        return found_count.flips > 0

    factor = mismatch.factor_margin(flipped)
    flips = flip_margins(size, cell, folder, workers) if with_flips else {}
    return Confirmed(size, holds, idle_rails, factor, hardest.label, reads, writes, flips)


def seed_count(hold, cell, seed, path):
    states, current = mismatch.hold_run(hold, cell, seed, mismatch.CELLS_PER_RUN, path)
    return mismatch.count(states, hold.stored, hold.rail, hold.label, current)


def flip_margins(size, cell, folder, workers):
    """For each cold corner at VC = VDD, the least margin over the cells of one run between the
    settled QB of a stored 1 and the highest start of QB from which the cell recovers."""
    def margin(name):
        where = corner(name)
        hold = mismatch.Hold(where, where.vdd, 1)
        settled, _ = mismatch.hold_run(hold, cell, 1, mismatch.CELLS_PER_RUN,
                                       folder / "hold" / f"{name}_{where.vdd:g}_1" / "seed1")
        steps = iter(range(100))

        def recovers(starts):
            states, _ = mismatch.hold_run(hold, cell, 1, mismatch.CELLS_PER_RUN,
                                          folder / "flip" / name / f"step{next(steps)}", starts=starts)
            return [mismatch.kept(q, qb, where.vdd) for q, qb in states]

        levels = mismatch.flip_levels(recovers, mismatch.CELLS_PER_RUN, where.vdd)
        margins = [level - qb for level, (q, qb) in zip(levels, settled)
                   if level is not None and mismatch.kept(q, qb, where.vdd)]
        lost = sum(level is None for level in levels)
        # a cell whose level lies below its settled QB recovers from a higher start than
        # from a lower one, so the bisection does not apply to it
        undecided = sum(margin < 0 for margin in margins)
        margins = [margin for margin in margins if margin >= 0]
        return {"least_mv": min(margins) * 1e3 if margins else None, "lost": lost, "undecided": undecided,
                "cells": mismatch.CELLS_PER_RUN}
    return run_pool("flip levels", {name: (lambda name=name: margin(name)) for name in COLD}, workers)


def long_check(size, folder, seconds=10 * mismatch.HOLD_SECONDS):
    """The settled states of some mismatched cells against a hold ten times longer."""
    where = corner("ss_1v62_m40")
    hold = mismatch.Hold(where, where.vdd, 1)
    cell = mismatch.cell_text(size.values())
    short, _ = mismatch.hold_run(hold, cell, 1, LONG_CELLS, Path(folder) / "long" / "short")
    longer, _ = mismatch.hold_run(hold, cell, 1, LONG_CELLS, Path(folder) / "long" / "longer", seconds=seconds)
    return short, longer


def long_difference(short, longer, rail):
    """The largest change of QB of a kept cell, and whether both holds keep the same cells."""
    same = [mismatch.kept(*first, rail) for first in short] == [mismatch.kept(*second, rail) for second in longer]
    changes = [abs(first[1] - second[1]) for first, second in zip(short, longer) if mismatch.kept(*first, rail)]
    if not changes:
        raise SpiceError("no cell kept its state in the shorter hold, so the longer one compares nothing")
    return max(changes), same


CONFIRM_HEADER = "size,condition,cells,flips,highest_low_v,lowest_high_v,current_per_cell_a"


def confirm_csv(confirmed, command):
    lines = [f"# generated by {command}; do not edit", CONFIRM_HEADER]
    for item in confirmed:
        name = label_of(item.size)
        for hold, found in sorted(item.holds.items(), key=lambda entry: entry[0].label):
            lines.append(",".join([name, hold.label, str(found.cells), str(found.flips),
                                   "" if found.highest_low is None else f"{found.highest_low:.4f}",
                                   "" if found.lowest_high is None else f"{found.lowest_high:.4f}",
                                   "" if found.per_cell is None else f"{found.per_cell:.4g}"]))
    return "\n".join(lines) + "\n"


# second simulations

def run_check(name, values, folder, wanted, cell=None):
    text = fill((STUDY / f"{name}.sp").read_text(), **values)
    log = run_log(text, Path(folder) / name, study_files(cell))
    fallback = FALLBACK.search(log)
    if fallback:
        raise SpiceError(f"the {name} check needed {fallback.group(0).lower()}")
    return parse_figures(log, wanted)


READ_COLUMNS = ("time", "v(vdd)", "v(wl)", "v(xcell.q)", "v(xcell.qb)", "v(blb)",
                "v(wlb)", "v(xcellb.q)", "v(xcellb.qb)", "v(blbb)")


def waveforms(text, names):
    """The columns of a wrdata file written with its vector names and a single time scale."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != names:
        raise SpiceError(f"the waveform file does not start with the columns {' '.join(names)}")
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"garbled waveform line: {line.strip()}")
        for name, field in zip(names, fields):
            columns[name].append(number(field, line))
    times = columns["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError("the waveform file has too few samples or a time that runs back")
    return columns


def crossing(times, values, level, rising):
    """The first time that values pass level in the given direction, interpolated."""
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise SpiceError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")


def value_at(times, values, moment):
    for index in range(1, len(times)):
        if times[index - 1] <= moment <= times[index] and times[index] > times[index - 1]:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SpiceError(f"no sample around {moment:g} s")


def read_extremes(columns):
    """For each boost flag, the peak of Q from WL rise on, the lowest QB while WL is high, BLB at
    WL fall and the margin VDD/2 minus that peak, with each edge where WL crosses VDD/2."""
    times = columns["time"]
    half = columns["v(vdd)"][0] / 2
    extremes = {}
    for boost, suffix in ((0, ""), (1, "b")):
        wl = columns[f"v(wl{suffix})"]
        rise = crossing(times, wl, half, True)
        fall = crossing(times, wl, half, False)
        q = [value for time, value in zip(times, columns[f"v(xcell{suffix}.q)"]) if time >= rise]
        qb = [value for time, value in zip(times, columns[f"v(xcell{suffix}.qb)"])
              if rise <= time <= fall]
        if fall <= rise or not q or not qb:
            raise SpiceError("the read check has no sample while WL is high")
        extremes[boost] = {"qpeak": max(q), "qbmin": min(qb), "margin": half - max(q),
                           "blb": value_at(times, columns[f"v(blb{suffix})"], fall)}
    return extremes


def read_check(where, size, folder, cwire_ff=CWIRE_FF, cell=None):
    """Both reads of one size at one corner again with 1 ps steps, as read_extremes finds them."""
    written = Path(folder) / "read_timestep" / "read.txt"
    written.unlink(missing_ok=True)
    values = corner_values(where) | {"FIRST": first_size(size), "CWIRE": f"{cwire_ff:g}f"}
    run_check("read_timestep", values, folder, (), cell)
    if not written.is_file():
        raise SpiceError("the read_timestep check wrote no waveforms")
    return read_extremes(waveforms(written.read_text(), READ_COLUMNS))


READ_FIGURES = (("read margin", "read_margin", "margin"), ("lowest QB", "read_qbmin", "qbmin"),
                ("BLB at WL fall", "read_blb", "blb"))


def read_difference(figure, key, checks):
    """A read figure of the sweep against the check of its corner and WL level, in volts;
    checks holds the read_check of each corner by its name."""
    name, boost = read_case(figure.where)
    if name not in checks:
        raise SpiceError(f"no read check at {name}")
    check = checks[name][boost][key]
    return check, abs(check - figure.value)


def charge_error(figures):
    """Relative difference of the BLB level and the cell charge over the bitline capacitance."""
    return abs(figures["estimate_v"] - figures["blb_v"]) / figures["blb_v"]


def write_difference(row, figures):
    """The worst write of the sweep against the same write measured again."""
    value = "write1_ns" if row.write_time.where.endswith("write 1") else "write0_ns"
    return abs(figures[value] - row.write_time.value)


def run_checks(row, folder, cwire_ff=CWIRE_FF):
    """Compare one point of each figure kind with a second simulation; return the report lines."""
    size = row.size
    lines = []
    ok = True
    read_where = corner(READ_CORNERS[0])
    values = corner_values(read_where) | {"FIRST": first_size(size), "CWIRE": f"{cwire_ff:g}f"}
    figures = run_check("read_charge", values, folder,
                        ("blb_v", "cell_charge_fc", "bitline_ff", "estimate_v"))
    error = charge_error(figures)
    ok &= error <= CHARGE_TOLERANCE
    lines.append(f"read charge at {read_where.name} WL=VDD: BLB {figures['blb_v']:.3f} V, cell charge "
                 f"{figures['cell_charge_fc']:.2f} fC over {figures['bitline_ff']:.2f} fF gives "
                 f"{figures['estimate_v']:.3f} V, {error * 100:.1f} % apart")
    checks = {}
    for label, field, key in READ_FIGURES:
        figure = getattr(row, field)
        name, _ = read_case(figure.where)
        if name not in checks:
            checks[name] = read_check(corner(name), size, Path(folder) / "read" / name, cwire_ff)
        check, difference = read_difference(figure, key, checks)
        ok &= difference <= READ_TOLERANCE_V
        lines.append(f"{label} at {figure.where}: sweep {figure.value:.4f} V, 1 ps steps and the "
                     f"written waveforms {check:.4f} V, {difference * 1e3:.1f} mV apart")
    write_where = corner(row.write_time.where.split()[0])
    values = corner_values(write_where) | {"FIRST": first_size(size), "CWIRE": f"{cwire_ff:g}f"}
    figures = run_check("write_timestep", values, folder, ("wl_half_ns", "write1_ns", "write0_ns"))
    difference = write_difference(row, figures)
    ok &= difference <= WRITE_TOLERANCE_NS
    lines.append(f"t_write at {row.write_time.where}: sweep {row.write_time.value:.3f} ns, "
                 f"1 ps steps with interpolated crossings {figures['write1_ns']:.3f} ns (write 1) "
                 f"and {figures['write0_ns']:.3f} ns (write 0), WL at VDD/2 at "
                 f"{figures['wl_half_ns'] * 1e9:.3f} ns")
    short, longer = long_check(size, folder)
    change, same = long_difference(short, longer, corner("ss_1v62_m40").vdd)
    ok &= same and change <= HOLD_TOLERANCE_V
    lines.append(f"hold at ss_1v62_m40, {LONG_CELLS} mismatched cells: the same cells kept after 1000 s "
                 f"and 10000 s {'yes' if same else 'NO'}, QB of a kept cell moves by at most "
                 f"{change * 1e3:.1f} mV")
    return ok, lines


EXTRACTED_HOLDS = ("ss_1v62_85", "ss_1v62_m40")
EXTRACTED_SEEDS = tuple(range(1, 11))


def extracted_check(extracted, size, folder, jobs, read_corners, write_corner, cwire_ff=CWIRE_FF):
    """The hold under mismatch, the reads and both writes of the extracted cell at the worst
    corners of the study; size gives the idle MN5 drains of the bitline."""
    folder = Path(folder)
    lines = []
    cell = mismatch.cell_text(extracted=extracted)
    for name in EXTRACTED_HOLDS:
        where = corner(name)
        hold = mismatch.Hold(where, where.vdd, 1)
        found = mismatch.hold_count(hold, cell, EXTRACTED_SEEDS, folder / "hold" / name, jobs)
        highest = "-" if found.highest_low is None else f"{found.highest_low:.3f} V"
        lines.append(f"extracted hold at {hold.label}: {found.flips} of {found.cells} flipped, highest QB {highest}")
    study = as_study_cell(extracted)
    for name in read_corners:
        extremes = read_check(corner(name), size, folder / "read" / name, cwire_ff, study)
        for boost, label in ((0, "WL=VDD"), (1, "WL+0.19")):
            figures = extremes[boost]
            lines.append(f"extracted read at {name} {label}: peak Q {figures['qpeak']:.3f} V, lowest QB "
                         f"{figures['qbmin']:.3f} V, BLB at WL fall {figures['blb']:.3f} V")
    where = corner(write_corner)
    values = corner_values(where) | {"FIRST": first_size(size), "CWIRE": f"{cwire_ff:g}f"}
    figures = run_check("write_timestep", values, folder / "write", ("wl_half_ns", "write1_ns", "write0_ns"),
                        study)
    lines.append(f"extracted write at {write_corner}: write 1 {figures['write1_ns']:.3f} ns, write 0 "
                 f"{figures['write0_ns']:.3f} ns")
    return lines


# command

def confirmed_lines(item):
    lines = [f"confirmed {item.size.label()} ({item.size.width:.3f} x {item.size.height:.3f} um, "
             f"{item.size.area:.2f} um2)"]
    for hold, found in sorted(item.holds.items(), key=lambda entry: entry[0].label):
        highest = "-" if found.highest_low is None else f"{found.highest_low:.3f}"
        current = "-" if found.per_cell is None else f"{found.per_cell:.3g}"
        lines.append(f"  hold {hold.label:32} {found.flips:4d} of {found.cells:5d} flipped, highest low node "
                     f"{highest} V, {current} A a cell")
    if item.factor is None:
        factor = "below the kit's own mismatch"
    elif math.isinf(item.factor):
        factor = f"none up to {mismatch.FACTOR_LIMIT:g} times the kit's mismatch"
    else:
        factor = f"{item.factor:g} times the kit's mismatch, to {mismatch.FACTOR_STEP:g}"
    lines.append(f"  first flip of 128 cells at {item.factor_where}: {factor}")
    for name, figures in item.reads.items():
        lines.append(f"  read at {name}: {figures['upsets']} upsets in {figures['samples']} samples at each WL "
                     f"level, lowest QB {figures['qbmin']:.3f} V")
    for name, figures in item.writes.items():
        lines.append(f"  write at {name}: slowest {figures['slowest_ns']:.3f} ns in {figures['samples']} samples, "
                     f"{figures['late']} late")
    for name, figures in item.flips.items():
        least = "-" if figures["least_mv"] is None else f"{figures['least_mv']:.0f} mV"
        lines.append(f"  flip level at {name}: least margin {least} over {figures['cells']} cells, "
                     f"{figures['lost']} lost from the stored levels, {figures.get('undecided', 0)} undecided")
    return lines


def add_parser(commands):
    parser = commands.add_parser("study", help="size the bitcell against read, write and hold under mismatch",
                                 description="Runs the nominal read, write and keeper criteria of every "
                                             "candidate size, screens the hold of the sizes that meet them "
                                             "under the kit's mismatch, confirms the chosen size and the "
                                             "runner-up at every hold condition and compares one point of "
                                             "each figure with a second simulation.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default: 2)")
    parser.add_argument("--folder", default="build/study", help="run folder (default: build/study)")
    parser.add_argument("--cwire", type=float, default=CWIRE_FF,
                        help=f"BLB wiring capacitance per cell in fF (default: {CWIRE_FF:g})")
    parser.add_argument("--csv", default=str(SWEEP_CSV), help="sweep table (default: design/bitcell_sweep.csv)")
    parser.add_argument("--confirm-csv", default=str(CONFIRM_CSV),
                        help="hold table of the confirmed sizes (default: design/bitcell_mismatch.csv)")
    parser.add_argument("--screen-only", action="store_true", help="stop after the hold screen")
    parser.add_argument("--extracted", metavar="NETLIST",
                        help="run only the hold, read and write checks of this extracted bitcell at the "
                             "sizes of design/cells.toml")
    parser.set_defaults(run=run)


def run(args):
    if args.jobs < 1:
        print("orogate study: --jobs must be at least 1", file=sys.stderr)
        return 2
    start = time.monotonic()
    folder = Path(args.folder)
    command = f"orogate study --jobs {args.jobs} --cwire {args.cwire:g}"
    if args.extracted:
        try:
            extracted = Path(args.extracted).read_text()
            lines = extracted_check(extracted, drawn(), folder / "extracted", args.jobs, READ_MC_CORNERS,
                                    "ss_1v62_m40", args.cwire)
        except FileNotFoundError:
            print(f"orogate study: there is no {args.extracted}", file=sys.stderr)
            return 2
        except (KitError, SpiceError) as error:
            print(f"orogate study: {error}", file=sys.stderr)
            return 2
        for line in lines:
            print(line)
        return 0
    try:
        sizes = list(dict.fromkeys(sweep() + [drawn()]))
        rows, _ = run_nominal(sizes, folder / "nominal", args.jobs, args.cwire)
        rows = screen_holds(rows, folder / "screen", args.jobs)
        print(TABLE_HEADER)
        for row in rows:
            print(format_row(row))
        Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
        Path(args.csv).write_text(csv_text(rows, command))
        print(f"{len(rows)} sizes, {sum(row.nominal_ok for row in rows)} meet the nominal criteria, "
              f"{sum(row.passed for row in rows)} also the hold screen; {time.monotonic() - start:.0f} s "
              f"on {args.jobs} jobs")
        picked = choose(rows)
        status = 0
        if not picked:
            picked = best(rows)
            status = 1
            if not picked:
                print("no size meets the nominal criteria")
                return 1
            print("no size meets every criterion of the screen; confirming the best")
        for name, row in zip(("chosen", "runner-up"), picked):
            print(f"{name}: {row.size.label()}")
        if args.screen_only:
            return status
        confirmed = [confirm(row.size, folder / "confirm", args.jobs, index == 0, args.cwire)
                     for index, row in enumerate(picked)]
        Path(args.confirm_csv).write_text(confirm_csv(confirmed, command))
        for item in confirmed:
            for line in confirmed_lines(item):
                print(line)
        agree, lines = run_checks(picked[0], folder / "checks", args.cwire)
    except (KitError, SpiceError) as error:
        print(f"orogate study: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"total wall time {time.monotonic() - start:.0f} s on {args.jobs} jobs")
    if not agree:
        print("a second simulation disagrees")
        return 2
    return status
