import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

from tqdm import tqdm

from orogate.kit import ROOT, KitError, cell_sizes, corner, lib_line, limit, locked_corners, size_value
from orogate.netlist import MODELS, bitcell_schematic, device, diffusion
from orogate.spice import SpiceError, fill, number, parse_figures, run_log

STUDY = ROOT / "benches" / "study"
SWEEP_CSV = ROOT / "design" / "bitcell_sweep.csv"
ROWS = 32
CWIRE_FF = 1.10
SWITCH_WIDTH = 0.42

WP = (0.84, 1.0, 1.2, 1.5, 2.0, 3.0)
LP2 = (0.15, 0.25, 0.3, 0.35, 0.4, 0.5)
LSW = (0.15, 0.2, 0.225, 0.25)
ASYM_WP = (0.84, 1.0, 1.2)
ASYM_LP2 = (0.25, 0.3, 0.35, 0.4)
ASYM_LSW = (0.15, 0.2)
ASYM_LP1 = (0.5, 0.75)
FOOTER = (0.42, 0.15)
FOOTERS = tuple(product((0.42, 0.84), (0.15, 0.2, 0.25)))

READ_CORNERS = ("sf_1v62_m40", "tt_1v80_27")
BOOST = 0.19

WRITE_LIMIT_NS = limit("write_time_corners", "max")
WINDOW_NS = 10.0
WL_HALF_NS = 0.525
SETTLED = 0.1
HOLD_MARGIN_MV = 200.0
CHUNK = 20

CHARGE_TOLERANCE = 0.05
WRITE_TOLERANCE_NS = 0.02
HOLD_TOLERANCE_V = 0.01
SETTLE_V = 0.002
# the sweep's time steps of up to 10 ps put the peak of Q about 5 mV high on the drawn cell
READ_TOLERANCE_V = 0.01
VTH_TOLERANCE_V = 0.002
# over the corners and footers tried, the extrapolated threshold lies from 35 mV below to
# 10 mV above the printed vth
THRESHOLD_TOLERANCE_V = 0.05

SIZE_KEYS = ("wp", "lp1", "lp2", "lsw", "wf", "lf")
POINT_KEYS = {
    "read": ("boost", "qpeak", "qbmin", "qend", "blb"),
    "write": ("value", "rail", "last", "qstart", "qbstart", "qend", "qbend"),
    "hold": ("rail", "state", "held", "q", "qb", "vth"),
}
VARIANTS = {"read": ("boost",), "write": ("value",), "hold": ("rail", "state")}
COUNTS = {"read": 2, "write": 2, "hold": 4}
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op started", re.I)


@dataclass(frozen=True, order=True)
class Size:
    wp: float
    lp2: float
    lsw: float
    wf: float = FOOTER[0]
    lf: float = FOOTER[1]
    lp1: float = None

    def __post_init__(self):
        if self.lp1 is None:
            object.__setattr__(self, "lp1", self.lp2)

    @property
    def width(self):
        return max(1.95, 1.21 + self.lp1 + self.lp2)

    @property
    def height(self):
        return 3.23 + self.wp + 2 * (self.lsw - 0.15) + (self.lf - 0.15)

    @property
    def area(self):
        return self.width * self.height

    def key(self):
        return tuple(round(getattr(self, name), 3) for name in SIZE_KEYS)

    def label(self):
        return (f"wp {self.wp:g} lp1 {self.lp1:g} lp2 {self.lp2:g} ln {self.lsw:g} "
                f"wf {self.wf:g} lf {self.lf:g}")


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
    hold_flips: int
    hold_margin: Figure
    undecided: int = 0

    @property
    def read_ok(self):
        return self.read_upsets == 0

    @property
    def write_ok(self):
        return write_ok(self.write_time.value)

    @property
    def hold_ok(self):
        return self.hold_flips == 0 and hold_margin_ok(self.hold_margin.value)

    @property
    def passed(self):
        return self.read_ok and self.write_ok and self.hold_ok and not self.undecided

    def failures(self):
        checks = (("read", self.read_ok), ("write", self.write_ok), ("hold", self.hold_ok),
                  ("undecided", not self.undecided))
        return [name for name, ok in checks if not ok]


def sweep():
    symmetric = [Size(wp, lp, lsw) for wp, lp, lsw in product(WP, LP2, LSW)]
    longer_mp1 = [Size(wp, lp2, lsw, lp1=lp1)
                  for wp, lp2, lsw, lp1 in product(ASYM_WP, ASYM_LP2, ASYM_LSW, ASYM_LP1)]
    return symmetric + longer_mp1


def footer_pass(rows):
    """Footer variants of every size that reads, writes and keeps both states in the first pass."""
    return [replace(row.size, wf=wf, lf=lf) for row in rows
            if row.read_ok and row.write_ok and row.hold_flips == 0 and not row.undecided
            for wf, lf in FOOTERS if (wf, lf) != (row.size.wf, row.size.lf)]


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


def hold_kept(point):
    """A state is kept when its hold point was found with the high node within 10 % of the rail."""
    high = (1 - SETTLED) * point["rail"]
    if not point["held"]:
        return False
    if point["state"] == 1:
        return point["q"] >= high and point["q"] > point["qb"]
    return point["qb"] >= high and point["qb"] > point["q"]


def hold_margin_mv(point):
    """Footer threshold minus QB in the stored 1 state; a lost state counts with QB at the rail."""
    qb = point["qb"] if hold_kept(point) else point["rail"]
    return (point["vth"] - qb) * 1e3


def hold_margin_ok(margin_mv):
    return margin_mv >= HOLD_MARGIN_MV


def worst(figures, larger_is_worse):
    """The worst of a list of figures; the first one wins a tie."""
    if not figures:
        raise SpiceError("no figure to pick the worst from")
    pick = figures[0]
    for figure in figures[1:]:
        if (figure.value > pick.value) if larger_is_worse else (figure.value < pick.value):
            pick = figure
    return pick


def choose(rows):
    """The smallest passing cell; on equal area the larger hold margin, then the higher QB in a read."""
    passing = [row for row in rows if row.passed]
    if not passing:
        return None
    return min(passing, key=lambda row: (round(row.size.area, 6), -row.hold_margin.value,
                                         -row.read_qbmin.value, row.size))


def slack(row):
    """The smaller of the hold margin and the write time slack, each relative to its limit."""
    hold = (row.hold_margin.value - HOLD_MARGIN_MV) / HOLD_MARGIN_MV
    write = (WRITE_LIMIT_NS - row.write_time.value) / WRITE_LIMIT_NS
    return min(hold, write)


def best(rows):
    """Where no size passes: of the sizes that read without upset, keep both states at every
    corner and write in time, the one with the largest slack, then the smaller area."""
    usable = [row for row in rows if row.read_ok and row.write_ok and row.hold_flips == 0
              and not row.undecided]
    if not usable:
        return None
    return min(usable, key=lambda row: (-slack(row), round(row.size.area, 6), row.size))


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


def study_cell():
    """The bitcell with its sizes as the parameters of the sweep and estimated junctions."""
    sizes = {"wp": "{wp}", "lp1": "{lp1}", "lp2": "{lp2}", "wn": SWITCH_WIDTH, "ln": "{lsw}",
             "wf": "{wf}", "lf": "{lf}"}
    return bitcell_schematic(sizes, "bitcell_study", estimated=True,
                             title="* bitcell of the sizing study, written by orogate study")


def bitline_load(rows=ROWS):
    """Subcircuit of the bitline seen by the accessed cell, written into each run folder."""
    predischarge = cell_sizes("predischarge")
    width, length = size_value(predischarge, "width", "predischarge"), size_value(predischarge, "length", "predischarge")
    lines = [f"* bitline of a {rows}-row column, written by orogate study",
             "* wiring, the pre-discharge NMOS, a sense inverter estimate and the MN5 drains of the",
             "* idle cells, whose X sits at QB = 0 through MN4 (idle cells store 1)",
             ".subckt bitline BLB PD VDD VSS",
             f"cwire BLB VSS {{{rows}*cwire}}",
             device("xpd", "BLB", "PD", "VSS", "VSS", MODELS["nfet"], width, length, **diffusion(width)),
             device("xsn", "SO", "BLB", "VSS", "VSS", MODELS["nfet"], 1.0, 0.15, **diffusion(1.0)),
             device("xsp", "SO", "BLB", "VDD", "VDD", MODELS["pfet"], 0.42, 0.15, **diffusion(0.42))]
    for row in range(1, rows):
        lines.append(device(f"xidle{row}", "BLB", "VSS", "VSS", "VSS", MODELS["nfetlvt"], SWITCH_WIDTH, "{lsw}",
                            **diffusion(SWITCH_WIDTH)))
    lines.append(".ends bitline")
    return "\n".join(lines) + "\n"


def corner_values(where):
    return {"LIB": lib_line(where.lib_section()), "TEMP": f"{where.temp:g}", "VDD": f"{where.vdd:g}"}


def first_size(size):
    """The parameters of a size as a .param line, for the size that a loop starts from."""
    return " ".join(f"{name}={getattr(size, name):g}" for name in SIZE_KEYS)


def deck(bench, where, sizes, cwire_ff=CWIRE_FF):
    template = (STUDY / f"{bench}.sp").read_text()
    values = dict(corner_values(where), SIZES=size_vectors(sizes), FIRST=first_size(sizes[0]))
    if "@CWIRE@" in template:
        values["CWIRE"] = f"{cwire_ff:g}f"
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


def hold_label(where, point):
    return f"{where.name} VC={point['rail']:.2f}"


def summarize(sizes, results):
    """Fold the points of every corner into one row per size with the worst figure of each criterion."""
    rows = []
    for size in sizes:
        margins, qbmins, blbs, times, holds = [], [], [], [], []
        upsets = flips = undecided = 0
        for (bench, name), grouped in results.items():
            where = corner(name)
            for point in grouped[size.key()]:
                # only hold takes its result from an operating point; a read or write
                # whose start was solved by a fallback is judged by its start levels, and
                # a wrong start reads as an upset or as a write of 10 ns
                undecided += bench == "hold" and point["fallback"] > 0
                if bench == "read":
                    label = read_label(where, point)
                    margins.append(Figure(read_margin(point["qpeak"], where.vdd), label))
                    qbmins.append(Figure(point["qbmin"], label))
                    blbs.append(Figure(point["blb"], label))
                    upsets += read_upset(point["qend"], where.vdd)
                elif bench == "write":
                    times.append(Figure(write_time_ns(point), write_label(where, point)))
                else:
                    flips += not hold_kept(point)
                    if point["state"] == 1:
                        holds.append(Figure(hold_margin_mv(point), hold_label(where, point)))
        rows.append(Row(size, upsets, worst(margins, False), worst(qbmins, False),
                        worst(blbs, False), worst(times, True), flips, worst(holds, False),
                        undecided))
    return rows


CSV_HEADER = ("wp_um,lp1_um,lp2_um,ln_um,wf_um,lf_um,width_um,height_um,area_um2,"
              "read_upsets,read_margin_mv,read_qbmin_v,read_qbmin_where,read_blb_v,read_blb_where,"
              "write_ns,write_where,hold_flips,hold_margin_mv,hold_margin_where,undecided,passed")


def csv_text(rows, command):
    lines = [f"# generated by {command}; do not edit", CSV_HEADER]
    for row in rows:
        size = row.size
        lines.append(",".join([
            f"{size.wp:g}", f"{size.lp1:g}", f"{size.lp2:g}", f"{size.lsw:g}", f"{size.wf:g}", f"{size.lf:g}",
            f"{size.width:.2f}", f"{size.height:.2f}", f"{size.area:.3f}",
            str(row.read_upsets), f"{row.read_margin.value * 1e3:.1f}",
            f"{row.read_qbmin.value:.3f}", row.read_qbmin.where,
            f"{row.read_blb.value:.3f}", row.read_blb.where,
            f"{row.write_time.value:.3f}", row.write_time.where,
            str(row.hold_flips), f"{row.hold_margin.value:.1f}", row.hold_margin.where,
            str(row.undecided), "yes" if row.passed else "no"]))
    return "\n".join(lines) + "\n"


TABLE_HEADER = "  wp  lp1  lp2   ln   wf   lf  area um2  upsets  QB min V  t_w ns  flips  hold mV  result"


def format_row(row):
    size = row.size
    result = "pass" if row.passed else "fail " + ",".join(row.failures())
    return (f"{size.wp:4g} {size.lp1:4g} {size.lp2:4g} {size.lsw:4g} {size.wf:4g} {size.lf:4g}  {size.area:8.3f}  "
            f"{row.read_upsets:6d}  {row.read_qbmin.value:8.3f}  {row.write_time.value:6.3f}  "
            f"{row.hold_flips:5d}  {row.hold_margin.value:7.1f}  {result}")


# runs

def study_files():
    return {"bitcell_study.spice": study_cell(), "bitline.inc": bitline_load()}


def run_job(bench, name, index, chunk, folder, cwire_ff):
    text = deck(bench, corner(name), chunk, cwire_ff)
    log = run_log(text, Path(folder) / f"{bench}_{name}_{index}", study_files())
    return parse_points(log, bench)


def jobs(sizes, corners_by_bench):
    chunks = [sizes[start:start + CHUNK] for start in range(0, len(sizes), CHUNK)]
    return [(bench, name, index, chunk)
            for bench, names in corners_by_bench.items() for name in names
            for index, chunk in enumerate(chunks)]


def run_sweep(sizes, folder, workers, cwire_ff=CWIRE_FF):
    every = tuple(entry.name for entry in locked_corners())
    benches = {"read": READ_CORNERS, "write": every, "hold": every}
    work = jobs(sizes, benches)
    points = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, *job, folder, cwire_ff): job for job in work}
        for future in tqdm(as_completed(futures), total=len(work), desc="sweep", unit="run"):
            bench, name, index, _ = futures[future]
            points.setdefault((bench, name), []).extend(future.result())
    results = {key: by_size(found, key[0], sizes) for key, found in sorted(points.items())}
    return summarize(sizes, results), results


# second simulations

def size_values(size):
    return {"WP": f"{size.wp:g}", "LP1": f"{size.lp1:g}", "LP2": f"{size.lp2:g}", "LSW": f"{size.lsw:g}",
            "WF": f"{size.wf:g}", "LF": f"{size.lf:g}"}


def run_check(name, values, folder, wanted):
    text = fill((STUDY / f"{name}.sp").read_text(), **values)
    log = run_log(text, Path(folder) / name, study_files())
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


def read_check(where, size, folder, cwire_ff=CWIRE_FF):
    """Both reads of one size at one corner again with 1 ps steps, as read_extremes finds them."""
    written = Path(folder) / "read_timestep" / "read.txt"
    written.unlink(missing_ok=True)
    values = corner_values(where) | size_values(size) | {"CWIRE": f"{cwire_ff:g}f"}
    run_check("read_timestep", values, folder, ())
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


def footer_check(where, size, rail, folder):
    values = corner_values(where) | {"RAIL": f"{rail:g}", "WF": f"{size.wf:g}", "LF": f"{size.lf:g}"}
    return run_check("footer_threshold", values, folder, ("vth_v", "extrapolated_v"))


def threshold_agrees(vth, figures):
    """The footer threshold of the hold sweep against MN6 alone, printed and extrapolated."""
    return (abs(figures["vth_v"] - vth) <= VTH_TOLERANCE_V
            and abs(figures["extrapolated_v"] - vth) <= THRESHOLD_TOLERANCE_V)


def charge_error(figures):
    """Relative difference of the BLB level and the cell charge over the bitline capacitance."""
    return abs(figures["estimate_v"] - figures["blb_v"]) / figures["blb_v"]


def write_difference(row, figures):
    """The worst write of the sweep against the same write measured again."""
    value = "write1_ns" if row.write_time.where.endswith("write 1") else "write0_ns"
    return abs(figures[value] - row.write_time.value)


def hold_agrees(qb_sweep, kept_sweep, figures, rail):
    """The transient ends in the state the sweep found, settled, and at the same QB when kept."""
    settled = abs(figures["qb_100s"] - figures["qb_10s"]) <= SETTLE_V
    kept = figures["q_100s"] >= (1 - SETTLED) * rail and figures["q_100s"] > figures["qb_100s"]
    if not settled or kept != kept_sweep:
        return False
    return not kept or abs(figures["qb_100s"] - qb_sweep) <= HOLD_TOLERANCE_V


def point_size(point):
    return Size(**{name: point[name] for name in SIZE_KEYS})


def hold_cases(size, results):
    """The worst hold point of a size, and the first stored 1 that the sweep found lost at 85 C."""
    kept_case = lost_case = None
    for (bench, name), grouped in results.items():
        if bench != "hold":
            continue
        where = corner(name)
        for key, points in grouped.items():
            for point in points:
                if point["state"] != 1:
                    continue
                if key == size.key() and hold_kept(point):
                    if kept_case is None or hold_margin_mv(point) < hold_margin_mv(kept_case[1]):
                        kept_case = (where, point)
                if lost_case is None and where.temp == 85 and not hold_kept(point) \
                        and not point["fallback"]:
                    lost_case = (where, point)
    return kept_case, lost_case


def run_checks(row, results, folder, cwire_ff=CWIRE_FF):
    """Compare one point of each figure kind with a second simulation; return the report lines."""
    size = row.size
    lines = []
    ok = True
    read_where = corner(READ_CORNERS[0])
    values = corner_values(read_where) | size_values(size) | {"CWIRE": f"{cwire_ff:g}f"}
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
    values = corner_values(write_where) | size_values(size) | {"CWIRE": f"{cwire_ff:g}f"}
    figures = run_check("write_timestep", values, folder,
                        ("wl_half_ns", "write1_ns", "write0_ns"))
    difference = write_difference(row, figures)
    ok &= difference <= WRITE_TOLERANCE_NS
    lines.append(f"t_write at {row.write_time.where}: sweep {row.write_time.value:.3f} ns, "
                 f"1 ps steps with interpolated crossings {figures['write1_ns']:.3f} ns (write 1) "
                 f"and {figures['write0_ns']:.3f} ns (write 0), WL at VDD/2 at "
                 f"{figures['wl_half_ns'] * 1e9:.3f} ns")
    kept_case, lost_case = hold_cases(size, results)
    for case, label in ((kept_case, "kept"), (lost_case, "lost")):
        if case is None:
            lines.append(f"hold transient: no {label} stored 1 to compare")
            ok = False
            continue
        where, point = case
        case_size = point_size(point)
        values = corner_values(where) | size_values(case_size) | {"RAIL": f"{point['rail']:g}"}
        figures = run_check("hold_transient", values, Path(folder) / label,
                            ("qb_10s", "qb_100s", "q_100s"))
        agrees = hold_agrees(point["qb"], hold_kept(point), figures, point["rail"])
        ok &= agrees
        lines.append(f"hold {label} at {hold_label(where, point)} ({case_size.label()}): "
                     f"sweep QB {point['qb']:.3f} V, transient QB {figures['qb_10s']:.4f} V at 10 s "
                     f"and {figures['qb_100s']:.4f} V at 100 s, Q {figures['q_100s']:.3f} V, "
                     f"{'agrees' if agrees else 'DISAGREES'}")
        if label == "kept":
            figures = footer_check(where, case_size, point["rail"], Path(folder) / label)
            agrees = threshold_agrees(point["vth"], figures)
            ok &= agrees
            lines.append(f"footer threshold at {hold_label(where, point)}: sweep {point['vth']:.4f} V, "
                         f"MN6 alone {figures['vth_v']:.4f} V printed and "
                         f"{figures['extrapolated_v']:.4f} V extrapolated with 50 mV on the drain, "
                         f"{'agrees' if agrees else 'DISAGREES'}")
    return ok, lines


def add_parser(commands):
    parser = commands.add_parser("study", help="sweep the bitcell sizes against read, write and hold",
                                 description="Runs the bitcell sizing study over every locked corner, "
                                             "writes design/bitcell_sweep.csv and compares one point of "
                                             "each figure of the chosen size with a second simulation.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default: 2)")
    parser.add_argument("--folder", default="build/study", help="run folder (default: build/study)")
    parser.add_argument("--cwire", type=float, default=CWIRE_FF,
                        help=f"BLB wiring capacitance per cell in fF (default: {CWIRE_FF:g})")
    parser.add_argument("--csv", default=str(SWEEP_CSV), help="sweep table (default: design/bitcell_sweep.csv)")
    parser.set_defaults(run=run)


def run(args):
    if args.jobs < 1:
        print("orogate study: --jobs must be at least 1", file=sys.stderr)
        return 2
    start = time.monotonic()
    folder = Path(args.folder)
    try:
        rows, results = run_sweep(sweep(), folder / "pass1", args.jobs, args.cwire)
        second = footer_pass(rows)
        if second:
            more, more_results = run_sweep(second, folder / "pass2", args.jobs, args.cwire)
            rows += more
            for key, grouped in more_results.items():
                results.setdefault(key, {}).update(grouped)
        print(TABLE_HEADER)
        for row in rows:
            print(format_row(row))
        command = f"orogate study --jobs {args.jobs} --cwire {args.cwire:g}"
        Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
        Path(args.csv).write_text(csv_text(rows, command))
        print(f"{len(rows)} sizes ({len(second)} in the footer pass), "
              f"sweep wall time {time.monotonic() - start:.0f} s on {args.jobs} jobs")
        chosen = choose(rows)
        status = 0
        if chosen is None:
            chosen = best(rows)
            status = 1
            if chosen is None:
                print("no size meets every criterion, and none reads, writes and keeps both states")
                return 1
            print(f"no size meets every criterion; best: {chosen.size.label()}, fails "
                  f"{', '.join(chosen.failures())}")
        else:
            print(f"chosen: {chosen.size.label()}")
        print(f"  cell {chosen.size.width:.2f} x {chosen.size.height:.2f} um, {chosen.size.area:.3f} um2")
        print(f"  read: {chosen.read_upsets} upsets, lowest QB {chosen.read_qbmin.value:.3f} V at "
              f"{chosen.read_qbmin.where}, lowest BLB {chosen.read_blb.value:.3f} V at {chosen.read_blb.where}")
        print(f"  write: {chosen.write_time.value:.3f} ns at {chosen.write_time.where}")
        print(f"  hold: {chosen.hold_flips} states lost, margin {chosen.hold_margin.value:.1f} mV at "
              f"{chosen.hold_margin.where}")
        agree, lines = run_checks(chosen, results, folder / "checks", args.cwire)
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

