import re

from orogate.kit import ROOT
from orogate.netlist import MAX_COLUMNS, MAX_ROWS, NetlistError, ports, read_leaf

LEAVES = ("bitcell", "header", "predischarge", "sense", "wldriver", "coldriver")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

# port directions and body of each leaf
MODELS = {
    "bitcell": (
        {"BLB": "inout", "WL": "input", "WA": "input", "WAB": "input",
         "VC": "inout", "VDDA": "inout", "VSS": "inout"},
        """\
  reg Q, hold, access;

  // the cell drives BLB weakly, so the pre-discharge device wins a write
  assign (weak1, weak0) BLB = access ? Q ^ WA : 1'bz;

  // Hold and access are worked out here, because a wire could still hold its old value when
  // the block runs, and WA falling under an open word line would then set Q from BLB.
  always @* begin
    hold = WL === 1'b0 || WA === 1'b0 && WAB === 1'b0;
    access = WL === 1'b1 && VC === 1'b1 && (WA ^ WAB) === 1'b1;

    // VC at x is the idle rail, which keeps the bit but fails any access
    if (VDDA !== 1'b1 || VSS !== 1'b0 || VC !== 1'b1 && VC !== 1'bx)
      Q = 1'bx;

    // WA with WAB joins Q to QB through X, with or without WL
    else if ((WA & WAB) !== 1'b0)
      Q = 1'bx;
    else if (!hold && !access)
      Q = 1'bx;
    else if (access && BLB !== 1'bz)
      Q = BLB ^ WA;
  end
"""),
    "header": (
        {"CSB": "input", "VC": "inout", "VDDA": "inout", "VSS": "inout"},
        """\
  // the keeper rail of an idle column is no logic level, so it reads x
  assign VC = CSB === 1'b0 && VDDA === 1'b1 && VSS === 1'b0 ? 1'b1 : 1'bx;
"""),
    "predischarge": (
        {"PD": "input", "WAB": "input", "BLB": "output", "VSS": "inout"},
        """\
  // the write-0 hold device on WAB grounds BLB beside the pre-discharge device
  assign BLB = PD === 1'b0 && WAB === 1'b0 ? 1'bz
             : (PD === 1'b1 || WAB === 1'b1) && VSS === 1'b0 ? 1'b0 : 1'bx;
"""),
    "sense": (
        {"BLB": "input", "SO": "output", "VDD": "inout", "VSS": "inout"},
        """\
  assign SO = VDD === 1'b1 && VSS === 1'b0 ? ~BLB : 1'bx;
"""),
    "wldriver": (
        {"WLIN_B": "input", "WL": "output", "VDDB": "inout", "VSS": "inout"},
        """\
  assign WL = VDDB === 1'b1 && VSS === 1'b0 ? ~WLIN_B : 1'bx;
"""),
    "coldriver": (
        {"CS": "input", "WE": "input", "DIN": "input", "SO": "input", "DOUT": "output",
         "WA": "output", "WAB": "output", "VDD": "inout", "VSS": "inout"},
        """\
  wire powered = VDD === 1'b1 && VSS === 1'b0;

  // Each output rises only once the other is low, because a simulator can update the two ports
  // in either order, and a bitcell that sees both high for zero time would join Q to QB.
  assign WA = powered ? CS & (~WE | DIN) & ~WAB : 1'bx;
  assign WAB = powered ? CS & WE & ~DIN & ~WA : 1'bx;

  // a floating SO reads x, not z, on DOUT
  assign DOUT = !powered ? 1'bx : CS === 1'b0 ? 1'bz : CS === 1'b1 && SO !== 1'bz ? SO : 1'bx;
"""),
}

COLUMN = """\
  wire [{top}:0] wl = {{{lines}}};
  wire powered = VDDA === 1'b1 && VSS === 1'b0;
  reg [{top}:0] q;
  reg blb, single;

  assign SO0 = powered && VDD === 1'b1 ? ~blb : 1'bx;

  // single is worked out here, because a wire on wl could still hold its old value when the block runs
  always @(wl or WA0 or WAB0 or CSB0 or PD or powered) begin
    single = |wl === 1'b1 && |(wl & (wl - {rows}'d1)) === 1'b0;

    // no supply, or WA with WAB, which joins Q to QB in every cell of the column
    if (!powered || (WA0 & WAB0) !== 1'b0) begin
      q = {{{rows}{{1'bx}}}};
      blb = 1'bx;
    end

    // hold and clear, with BLB floating while PD is low
    else if ((WA0 | WAB0) === 1'b0 || |wl === 1'b0) begin
      if (PD !== 1'b0)
        blb = ~PD;
    end

    // one row on the full rail
    else if (single && CSB0 === 1'b0 && ^{{WA0, WAB0, PD}} !== 1'bx) begin
      if (PD) begin
        q = q & ~wl | wl & {{{rows}{{WA0}}}};
        blb = 1'b0;
      end else if (WA0) begin
        // a bitline left high by an earlier read charges QB of a stored 1
        if (blb !== 1'b0 && |(q & wl) !== 1'b0)
          q = q & ~wl | wl & {{{rows}{{1'bx}}}};
        blb = ~|(q & wl);
      end else begin
        q = q & ~wl | wl & {{{rows}{{1'bx}}}};
        blb = 1'bx;
      end
    end

    // several rows, the idle rail, or a control at x
    else begin
      q = q & ~wl | wl & {{{rows}{{1'bx}}}};
      blb = 1'bx;
    end
  end
"""

ARRAY = """\
  wire [{row_top}:0] row_in = {{{row_lines}}};
  wire [{column_top}:0] csb = {{{csb_lines}}};
  wire [{word_top}:0] cs = {{{cs_lines}}};
  wire [{bit_top}:0] din = {{{din_lines}}};

  wire powered = VDDA === 1'b1 && VSS === 1'b0;
  wire driven = VDD === 1'b1 && VSS === 1'b0;
  wire [{row_top}:0] wl = VDDB === 1'b1 && VSS === 1'b0 ? ~row_in : {{{rows}{{1'bx}}}};
  wire [{column_top}:0] so;
  wire [{bit_top}:0] dout;
  reg [{bit_top}:0] open, level;
  integer bit_index, word_index;

  assign {{{dout_lines}}} = dout;

  genvar column, line;
  generate
    for (column = 0; column < {columns}; column = column + 1) begin : cells
      wire select = cs[column / {word}];
      wire data = din[column % {word}];
      reg [{row_top}:0] q;
      reg wa, wab, blb, single;

      assign so[column] = powered && driven ? ~blb : 1'bx;

      // WA, WAB and single are worked out here, because a wire could still hold its old
      // value when the block runs, and WA and WAB from two wires could be seen high together
      always @(wl or select or data or WE or csb[column] or PD or powered or driven) begin
        wa = driven ? select & (~WE | data) : 1'bx;
        wab = driven ? select & WE & ~data : 1'bx;
        single = |wl === 1'b1 && |(wl & (wl - {rows}'d1)) === 1'b0;

        // no supply, or WA with WAB, which joins Q to QB in every cell of the column
        if (!powered || (wa & wab) !== 1'b0) begin
          q = {{{rows}{{1'bx}}}};
          blb = 1'bx;
        end

        // Hold, and the clear after every write, which raises every word line with WA and
        // WAB low. The clear is the one exception to one-hot row select.
        else if ((wa | wab) === 1'b0 || |wl === 1'b0) begin
          if (PD !== 1'b0)
            blb = ~PD;
        end

        // one row on the full rail, and no write with PD low, which is left undefined
        else if (single && csb[column] === 1'b0 && ^{{wa, wab, PD}} !== 1'bx && (PD || WE === 1'b0)) begin
          if (PD) begin
            q = q & ~wl | wl & {{{rows}{{wa}}}};
            blb = 1'b0;
          end else begin
            // a bitline left high by an earlier read charges QB of a stored 1
            if (blb !== 1'b0 && |(q & wl) !== 1'b0)
              q = q & ~wl | wl & {{{rows}{{1'bx}}}};
            blb = ~|(q & wl);
          end
        end

        // several rows, the idle rail, or a control at x
        else begin
          q = q & ~wl | wl & {{{rows}{{1'bx}}}};
          blb = 1'bx;
        end
      end
    end
  endgenerate

  // the column drivers of one bit share its DOUT line
  always @* begin
    for (bit_index = 0; bit_index < {word}; bit_index = bit_index + 1) begin
      open[bit_index] = driven;
      level[bit_index] = 1'bx;
      for (word_index = 0; word_index < {words}; word_index = word_index + 1)
        if (cs[word_index] === 1'b1) begin
          if (open[bit_index] || level[bit_index] === so[word_index * {word} + bit_index])
            level[bit_index] = so[word_index * {word} + bit_index];
          else
            level[bit_index] = 1'bx;
          open[bit_index] = 1'b0;
        end else if (cs[word_index] !== 1'b0) begin
          level[bit_index] = 1'bx;
          open[bit_index] = 1'b0;
        end
    end
  end

  generate
    for (line = 0; line < {word}; line = line + 1) begin : lines
      assign dout[line] = open[line] ? 1'bz : level[line];
    end
  endgenerate
"""


def wrapped(names, indent="  ", width=8):
    groups = [", ".join(names[start:start + width]) for start in range(0, len(names), width)]
    return f",\n{indent}".join(groups)


def module(title, name, directions, body):
    ports = list(directions)
    lines = [f"// {title}, generated by orogate compile",
             f"module {name} (",
             f"  {wrapped(ports)});"]
    for direction in ("input", "output", "inout"):
        declared = [port for port in ports if directions[port] == direction]
        if declared:
            lines.append(f"  {direction} {wrapped(declared, '    ')};")
    return "\n".join(lines) + "\n\n" + body + "endmodule\n"


def leaf_model(cell, schematic=None):
    """Behavioural model of a leaf cell, with the ports of its schematic (cells/CELL.spice
    unless another is given) in their order."""
    if cell not in LEAVES:
        raise ValueError(f"no model of a leaf {cell!r} (known: {', '.join(LEAVES)})")
    leaf = read_leaf(schematic or ROOT / "cells" / f"{cell}.spice", cell)
    directions, body = MODELS[cell]
    if sorted(leaf.ports) != sorted(directions):
        raise NetlistError(f"the {cell} schematic has the ports {' '.join(leaf.ports)}, "
                           f"and its model expects {' '.join(directions)}")
    ordered = {port: directions[port] for port in leaf.ports}
    return module(f"behavioural model of the {cell} leaf", cell, ordered, body)


def column_ports(rows):
    return [f"WL{row}" for row in range(rows)] + ["WA0", "WAB0", "CSB0", "SO0", "PD", "VDDA", "VDD", "VSS"]


def column_directions(rows):
    directions = {port: "input" for port in column_ports(rows)}
    directions.update(SO0="output", VDDA="inout", VDD="inout", VSS="inout")
    return directions


def column_model(name, rows):
    """Behavioural model of a one-column array of rows cells."""
    if isinstance(rows, bool) or not isinstance(rows, int) or not 1 <= rows <= MAX_ROWS:
        raise ValueError(f"a column has 1 to {MAX_ROWS} rows, not {rows!r}")
    if not isinstance(name, str) or not IDENTIFIER.match(name):
        raise ValueError(f"{name!r} is not a Verilog module name")
    directions = column_directions(rows)
    lines = wrapped([f"WL{row}" for row in reversed(range(rows))], "    ")
    body = COLUMN.format(top=rows - 1, rows=rows, lines=lines)
    return module(f"behavioural model of {name}, {rows} rows by 1 column", name, directions, body)


def array_directions(rows, columns, word):
    directions = {port: "input" for port in ports(rows, columns, word)}
    directions.update({f"DOUT{bit}": "output" for bit in range(word)})
    directions.update(VDDA="inout", VDD="inout", VDDB="inout", VSS="inout")
    return directions


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def array_model(name, rows, columns, word):
    """Behavioural model of a rows x columns array with its word-line and column
    drivers, in words of word columns. Column c is bit c % word of word c // word."""
    if not whole(rows) or not 1 <= rows <= MAX_ROWS:
        raise ValueError(f"an array has 1 to {MAX_ROWS} rows, not {rows!r}")
    if not whole(columns) or not 2 <= columns <= MAX_COLUMNS:
        raise ValueError(f"an array with drivers has 2 to {MAX_COLUMNS} columns, not {columns!r}")
    if not whole(word) or word < 1 or columns % word:
        raise ValueError(f"a word of {word!r} columns does not divide {columns} columns")
    if not isinstance(name, str) or not IDENTIFIER.match(name):
        raise ValueError(f"{name!r} is not a Verilog module name")

    def lines(prefix, count):
        return wrapped([f"{prefix}{index}" for index in reversed(range(count))], "    ")

    words = columns // word
    body = ARRAY.format(rows=rows, columns=columns, word=word, words=words,
                        row_top=rows - 1, column_top=columns - 1, word_top=words - 1, bit_top=word - 1,
                        row_lines=lines("WLIN_B", rows), csb_lines=lines("CSB", columns),
                        cs_lines=lines("CS", words), din_lines=lines("DIN", word),
                        dout_lines=lines("DOUT", word))
    title = f"behavioural model of {name}, {rows} rows by {columns} columns in words of {word}"
    return module(title, name, array_directions(rows, columns, word), body)
