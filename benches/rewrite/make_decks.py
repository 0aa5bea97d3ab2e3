"""Types out the decks of benches/rewrite: runs of accesses of sram_32x1 and sram_16x16 in
consecutive cycles, with every edge taken from benches/timing.inc."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROWS = 32
ARRAY_ROWS = 16
ARRAY_COLUMNS = 16
WORD = 4

# edges of an access from the start of its cycle: CS rising, WE rising in a write, PD falling in
# a read, WLIN_B rising, CS falling before it, and the return of PD and CSB
CS_RISE = "tsetup"
WE_RISE = "tlead"
PD_FALL = "tdischarge"
WORD_LINE = {"write": "tlead+twrite", "read": "tlead+tread"}
CS_FALL = {"write": "tlead+twrite-trelease", "read": "tlead+tread-trelease"}
RETURN = {"write": "tlead+twrite+trecover", "read": "tlead+tread+trecover"}
CLEAR = "tlead+twrite+trecover+tsettle"


class Signal:
    """A piecewise-linear input that starts at a level and ramps over tedge at each change."""

    def __init__(self, name, high):
        self.name = name
        self.points = [("0", high)]

    def set(self, start, high):
        if start == at(0, "0"):
            self.points = [("0", high)]
        elif self.points[-1][1] != high:
            self.points.append((start, high))

    def source(self, node):
        level = lambda high: "{supply}" if high else "0"
        fields = [f"0 {level(self.points[0][1])}"]
        for (start, high), (_, was) in zip(self.points[1:], self.points):
            fields.append(f"{{{start}}} {level(was)} {{{start}+tedge}} {level(high)}")
        return f"v{self.name} {node} 0 pwl({' '.join(fields)})"


def cycle_start(index):
    return f"{index}*tcycle"


def at(index, offset):
    return f"{cycle_start(index)}+{offset}"


def schedule(operations, rows, columns, word_columns):
    """The input signals of a run of operations on one word of its row, each the kind (read or
    write), the written bits and the row."""
    wlin = [Signal(f"wlin_b{row}", True) for row in range(rows)]
    csb = [Signal(f"csb{column}", True) for column in range(columns)]
    cs = Signal("cs", False)
    pd = Signal("pd", True)
    we = Signal("we", False)
    din = [Signal(f"din{bit}", False) for bit in range(len(word_columns))]
    for index, (kind, bits, accessed) in enumerate(operations):
        write = kind == "write"
        for column in word_columns:
            csb[column].set(at(index, "0"), False)
            csb[column].set(at(index, RETURN[kind]), True)
        we.set(at(index, "0"), False)
        if write:
            we.set(at(index, WE_RISE), True)
            for bit, value in enumerate(bits):
                din[bit].set(at(index, "0"), value == "1")
        else:
            pd.set(at(index, PD_FALL), False)
            pd.set(at(index, RETURN[kind]), True)
        cs.set(at(index, CS_RISE), True)
        cs.set(at(index, CS_FALL[kind]), False)
        wlin[accessed].set(at(index, "tlead"), False)
        wlin[accessed].set(at(index, WORD_LINE[kind]), True)
        if write:
            for row in wlin:
                row.set(at(index, CLEAR), False)
                row.set(at(index, f"{CLEAR}+tclear"), True)
    return wlin, csb, cs, pd, we, din


def checkerboard(row, column):
    return (row + column) % 2 == 0


def measures(operations, word, probe, vc, dout, start_state):
    """The control lines that count wrong values, time every write and find the lowest QB
    of each write 0 as its word line opens and while it is open. word gives (row, column,
    bit) of each cell of the word accessed in a row, probe the flat name of a cell's node
    and vc that of its column's rail."""
    lines = ["let half = supply / 2", "let wrong = 0", "let worst = 0", "let lowest = supply", "let least = supply"]
    stored = dict(start_state)
    for index, (kind, bits, accessed) in enumerate(operations):
        lines.append(f"* cycle {index}: {kind} {bits} row {accessed}")
        lines.append(f"let stop = {index + 1} * tcycle")
        cells = word(accessed)
        if kind == "read":
            lines.append(f"let sample = {index} * tcycle + {CS_FALL[kind]} - tedge")
            for row, column, bit in cells:
                value = stored[row, column]
                lines.append(f"meas tran dout_{index}_{bit} find v({dout(bit)}) at=$&sample")
                lines.append(f"if not(dout_{index}_{bit} {'gt' if value else 'lt'} half)")
                lines.append("  let wrong = wrong + 1")
                lines.append("end")
                lines += kept(f"{index}_{row}_{column}", probe(row, column, "q"), vc(column), value)
            continue
        lines.append(f"let start = {index} * tcycle")
        lines.append(f"let opened = {index} * tcycle + tlead")
        for row, column, bit in cells:
            value = bits[bit] == "1"
            q, qb, rail = probe(row, column, "q"), probe(row, column, "qb"), vc(column)
            name = f"{index}_{row}_{column}"
            if not value:
                lines.append(f"meas tran qb_{name} find v({qb}) at=$&opened")
                lines.append(f"if qb_{name} lt lowest")
                lines.append(f"  let lowest = qb_{name}")
                lines.append("end")
                lines.append(f"let closed = {index} * tcycle + tlead + twrite")
                lines.append(f"meas tran qblow_{name} min v({qb}) from=$&opened to=$&closed")
                lines.append(f"if qblow_{name} lt least")
                lines.append(f"  let least = qblow_{name}")
                lines.append("end")
            lines.append(f"meas tran wl_{name} when v({probe(row, column, 'wl')})=$&half rise=1 td=$&start")
            # distance from the written rails, positive until both nodes are within 10 %
            if value:
                apart = (f"0.9 * v({rail}) - v({q})", f"v({qb}) - 0.1 * v({rail})")
            else:
                apart = (f"v({q}) - 0.1 * v({rail})", f"0.9 * v({rail}) - v({qb})")
            lines.append(f"let first = {apart[0]}")
            lines.append(f"let second = {apart[1]}")
            lines.append("let apart = (first gt second) * first + (first le second) * second")
            lines.append(f"meas tran apart_{name} find apart at=$&stop")
            # the last time step still apart, then the crossing between it and the next step;
            # a write that is not found done stays at 10 ns
            lines.append(f"let last = vecmax(time * (time ge wl_{name}) * (time le stop) * (apart gt 0))")
            lines.append("let taken = 10n")
            lines.append(f"if apart_{name} le 0")
            lines.append("  if last gt 0")
            lines.append("    let next = vecmin(time + (time le last))")
            lines.append(f"    meas tran before_{name} find apart at=$&last")
            lines.append(f"    meas tran after_{name} find apart at=$&next")
            lines.append(f"    let taken = last + (next - last) * before_{name} / (before_{name} - after_{name}) - wl_{name}")
            lines.append("  else")
            # a bit that holds the written value throughout takes no time
            lines.append("    let taken = 0")
            lines.append("  end")
            lines.append("end")
            lines.append("if taken gt worst")
            lines.append("  let worst = taken")
            lines.append("end")
            lines += kept(name, q, rail, value)
            stored[row, column] = value
    lines.append("* every other cell keeps its value")
    lines.append(f"let stop = {len(operations)} * tcycle - tedge")
    accessed = {(row, column) for _, _, line in operations for row, column, _ in word(line)}
    for (row, column), value in sorted(stored.items()):
        if (row, column) not in accessed:
            lines += kept(f"{row}_{column}", probe(row, column, "q"), vc(column), value)
    lines += ["let t_write_ns = worst * 1e9", "let qb_start_mv = lowest * 1000", "let qb_low_mv = least * 1000",
              "echo wrong = $&wrong", "echo t_write_ns = $&t_write_ns", "echo qb_start_mv = $&qb_start_mv",
              "echo qb_low_mv = $&qb_low_mv"]
    return lines


def kept(name, q, rail, value):
    """Lines that count a cell whose Q is on the wrong side of half its rail at stop."""
    return [f"meas tran q_{name} find v({q}) at=$&stop",
            f"meas tran vc_{name} find v({rail}) at=$&stop",
            f"if not(q_{name} {'gt' if value else 'lt'} vc_{name} / 2)",
            "  let wrong = wrong + 1",
            "end"]


# write 0 after a read and after a write 1 of row 31, then a read of the stored 0
COLUMN_OPERATIONS = [("write", "1", 31), ("read", "", 31), ("write", "0", 31), ("write", "1", 31),
                     ("write", "0", 31), ("read", "", 31)]
# write 0 of row 30, which holds 1, after eight writes 1 of row 31 of the same column
PUMP_OPERATIONS = [("write", "1", 31)] * 8 + [("write", "0", 30)]
# write 0 after a read of the same cell, the inputs through kit buffers
BUFFERED_OPERATIONS = [("write", "1", 31), ("read", "", 31), ("write", "0", 31)]
# write 0 of a stored 0, which the cycle writes to 1 and back, then reads of a stored 1 and a
# stored 0 in a column storing 0
ZEROS_OPERATIONS = [("write", "0", 31), ("write", "1", 31), ("read", "", 31), ("write", "0", 31), ("read", "", 31)]
ARRAY_OPERATIONS = [("write", "1111", 15), ("read", "", 15), ("write", "0000", 15)]


def preamble(title):
    return [f"* generated by benches/rewrite/make_decks.py: {title}", ".include ../timing.inc",
            ".csparam supply={vdd}", ".param supply={vdd}", "", "vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdd}", ""]


def steps(operations):
    return ", ".join(f"{kind} {bits} row {row}".replace("  ", " ") for kind, bits, row in operations)


def buffers(wlin, csb, cs, pd, we, din):
    """The inputs through kit buffers, each fed by its ramp, and the word-line selects through
    200 ohm."""
    lines = [signal.source(f"{signal.name}_in") for signal in [*wlin, *csb, cs, pd, we, *din]]
    lines += [f"rsel{row} {signal.name}_in {signal.name} 200" for row, signal in enumerate(wlin)]
    lines += [f"xbuf_{signal.name} {signal.name}_in 0 0 vdd vdd {signal.name} sky130_fd_sc_hd__buf_4" for signal in csb]
    lines += [f"xbuf_{signal.name} {signal.name}_in 0 0 vdd vdd {signal.name} sky130_fd_sc_hd__buf_2"
              for signal in [cs, pd, we, *din]]
    return lines


def column_deck(operations, title, stored=checkerboard, pattern="the checkerboard, 1 in even rows", buffered=False):
    wlin, csb, cs, pd, we, din = schedule(operations, ROWS, 1, [0])
    state = {(row, 0): stored(row, 0) for row in range(ROWS)}
    probe = lambda row, column, node: f"wl{row}" if node == "wl" else f"xdut.xr{row}c0_{node}"
    if buffered:
        inputs = ["* CS, WE, DIN and PD through sky130_fd_sc_hd__buf_2, CSB through sky130_fd_sc_hd__buf_4",
                  *buffers(wlin, csb, cs, pd, we, din)]
    else:
        inputs = [signal.source(signal.name) for signal in [*wlin, *csb, cs, pd, we, *din]]
    lines = [
        *preamble(title),
        "* word lines from the drawn driver on VDDB = VDD, WA and WAB from the drawn column driver",
        *(f"xwl{row} wlin_b{row} wl{row} vdd 0 wldriver" for row in range(ROWS)),
        "xdrive cs we din0 so dout wa wab vdd 0 coldriver",
        "cdout dout 0 5f",
        "xdut " + " ".join(f"wl{row}" for row in range(ROWS)) + " wa wab csb0 so pd vdda vdd 0 sram_32x1",
        "",
        f"* {steps(operations)}",
        *inputs,
        "",
        f"* {pattern}",
        ".ic " + " ".join(f"v(xdut.xr{row}c0_q)={{{'vdd' if state[row, 0] else 0}}} "
                          f"v(xdut.xr{row}c0_qb)={{{0 if state[row, 0] else 'vdd'}}}" for row in range(ROWS)),
        "",
        ".option klu",
        ".control",
        f"let finish = {len(operations)} * tcycle",
        "tran 50p $&finish 0 200p",
        *measures(operations, lambda row: [(row, 0, 0)], probe, lambda column: "xdut.vc0", lambda bit: "dout",
                  state),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def array_deck():
    word_columns = list(range(WORD))
    wlin, csb, cs, pd, we, din = schedule(ARRAY_OPERATIONS, ARRAY_ROWS, ARRAY_COLUMNS, word_columns)
    others = [Signal(f"cs{word}", False) for word in range(1, ARRAY_COLUMNS // WORD)]
    state = {(row, column): checkerboard(row, column) for row in range(ARRAY_ROWS) for column in range(ARRAY_COLUMNS)}
    probe = lambda row, column, node: f"xdut.wl{row}" if node == "wl" else f"xdut.xr{row}c{column}_{node}"
    ports = [*(f"wlin_b{row}" for row in range(ARRAY_ROWS)), *(f"csb{column}" for column in range(ARRAY_COLUMNS)),
             "cs", *(signal.name for signal in others), "we", "pd", *(f"din{bit}" for bit in range(WORD)),
             *(f"dout{bit}" for bit in range(WORD)), "vdda", "vdd", "vdd", "0"]
    levels = lambda row, column: (f"v(xdut.xr{row}c{column}_q)={{{'vdd' if state[row, column] else 0}}} "
                                  f"v(xdut.xr{row}c{column}_qb)={{{0 if state[row, column] else 'vdd'}}}")
    lines = [
        *preamble("write 0 after a read of a corner word of sram_16x16"),
        "* VDDB at VDD, DOUT loaded by 5 fF each",
        "xdut " + " ".join(ports) + " sram_16x16",
        *(f"cdout{bit} dout{bit} 0 5f" for bit in range(WORD)),
        "",
        f"* word 0: {steps(ARRAY_OPERATIONS)}",
        *(signal.source(signal.name) for signal in [*wlin, *csb, cs, *others, pd, we, *din]),
        "",
        "* the checkerboard, 1 where the row and column add up to an even number",
        *(".ic " + " ".join(levels(row, column) for column in range(ARRAY_COLUMNS)) for row in range(ARRAY_ROWS)),
        "",
        ".option klu",
        ".control",
        f"let finish = {len(ARRAY_OPERATIONS)} * tcycle",
        "tran 50p $&finish 0 200p",
        *measures(ARRAY_OPERATIONS, lambda row: [(row, column, column) for column in word_columns], probe,
                  lambda column: f"xdut.vc{column}", lambda bit: f"dout{bit}", state),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


DECKS = {
    "column.sp": lambda: column_deck(COLUMN_OPERATIONS, "write 0 after a read and after a write 1 of one cell of sram_32x1"),
    "pump.sp": lambda: column_deck(PUMP_OPERATIONS, "write 0 of one row of sram_32x1 after writes 1 of another"),
    "buffered.sp": lambda: column_deck(BUFFERED_OPERATIONS, "write 0 after a read of one cell of sram_32x1, inputs buffered",
                                       buffered=True),
    "zeros.sp": lambda: column_deck(ZEROS_OPERATIONS, "writes and reads of one cell of sram_32x1 in a column storing 0",
                                    stored=lambda row, column: False, pattern="every cell holds 0"),
    "zeros_buffered.sp": lambda: column_deck(ZEROS_OPERATIONS, "writes and reads of one cell of sram_32x1 in a column "
                                             "storing 0, inputs buffered", stored=lambda row, column: False,
                                             pattern="every cell holds 0", buffered=True),
    "array.sp": array_deck,
}


def main():
    for name, deck in DECKS.items():
        (HERE / name).write_text(deck())


if __name__ == "__main__":
    sys.exit(main())
