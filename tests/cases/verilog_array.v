// testbench of the array model, sram_16x16 in words of 4 with ARRAY16 defined and sram_2x2 in words
// of 2 otherwise, on the edges of benches/timing.inc, which the test defines in units of 10 ps
`ifdef ARRAY16
`define ARRAY sram_16x16
`define ROWS 16
`define COLUMNS 16
`define WORD 4
`define SPARE 1
`else
`define ARRAY sram_2x2
`define ROWS 2
`define COLUMNS 2
`define WORD 2
`define SPARE 0
`endif
`define WORDS (`COLUMNS / `WORD)
`define LAST_ROW (`ROWS - 1)
`define LAST_WORD (`WORDS - 1)

module array_tb;
  reg [`ROWS-1:0] wlin_b;
  reg [`COLUMNS-1:0] csb, stuck;
  reg [`WORDS-1:0] cs;
  reg [`WORD-1:0] din;
  reg we, pd, select, vdda, vdd, vddb, vss;
  wire vdda_net = vdda, vdd_net = vdd, vddb_net = vddb, vss_net = vss;
  wire [`WORD-1:0] dout;
  reg [`COLUMNS-1:0] pattern;
  integer group, shown_row, shown_group, index, pass;
  time start;

  `ARRAY array (
    .WLIN_B0(wlin_b[0]), .WLIN_B1(wlin_b[1]),
`ifdef ARRAY16
    .WLIN_B2(wlin_b[2]), .WLIN_B3(wlin_b[3]), .WLIN_B4(wlin_b[4]), .WLIN_B5(wlin_b[5]),
    .WLIN_B6(wlin_b[6]), .WLIN_B7(wlin_b[7]), .WLIN_B8(wlin_b[8]), .WLIN_B9(wlin_b[9]),
    .WLIN_B10(wlin_b[10]), .WLIN_B11(wlin_b[11]), .WLIN_B12(wlin_b[12]), .WLIN_B13(wlin_b[13]),
    .WLIN_B14(wlin_b[14]), .WLIN_B15(wlin_b[15]),
    .CSB0(csb[0]), .CSB1(csb[1]), .CSB2(csb[2]), .CSB3(csb[3]), .CSB4(csb[4]), .CSB5(csb[5]),
    .CSB6(csb[6]), .CSB7(csb[7]), .CSB8(csb[8]), .CSB9(csb[9]), .CSB10(csb[10]), .CSB11(csb[11]),
    .CSB12(csb[12]), .CSB13(csb[13]), .CSB14(csb[14]), .CSB15(csb[15]),
    .CS0(cs[0]), .CS1(cs[1]), .CS2(cs[2]), .CS3(cs[3]), .WE(we), .PD(pd),
    .DIN0(din[0]), .DIN1(din[1]), .DIN2(din[2]), .DIN3(din[3]),
    .DOUT0(dout[0]), .DOUT1(dout[1]), .DOUT2(dout[2]), .DOUT3(dout[3]),
`else
    .CSB0(csb[0]), .CSB1(csb[1]), .CS0(cs[0]), .WE(we), .PD(pd),
    .DIN0(din[0]), .DIN1(din[1]), .DOUT0(dout[0]), .DOUT1(dout[1]),
`endif
    .VDDA(vdda_net), .VDD(vdd_net), .VDDB(vddb_net), .VSS(vss_net));

  // lowest row and word of an access, for its printed line
  function integer lowest(input [31:0] mask);
    begin
      lowest = 0;
      while (lowest < 31 && !mask[lowest])
        lowest = lowest + 1;
    end
  endfunction

  // One cycle of benches/timing.inc, in which PD of a read falls tdischarge into the cycle and
  // WE of a write rises with WLIN_B. A label prints DOUT as CS falls, and a write ends with the
  // clear of every row.
  task access(input [8*8-1:0] label, input [`ROWS-1:0] rows, input [`WORDS-1:0] groups,
              input write, input [`WORD-1:0] data, input level);
    begin
      start = $time;
      for (index = 0; index < `COLUMNS; index = index + 1)
        csb[index] = !groups[index / `WORD] || stuck[index];
      {we, din} = {1'b0, data};
      #`TSETUP cs = groups & {`WORDS{select}};
      #(`TDISCHARGE - `TSETUP) pd = level;
      #(`TLEAD - `TDISCHARGE) wlin_b = ~rows;
      we = write;
      if (write)
        #(`TWRITE - `TRELEASE);
      else
        #(`TREAD - `TRELEASE);
      shown_row = lowest(rows);
      shown_group = lowest(groups);
      if (label != 0)
        $display("%0s %0d %0d %b", label, shown_row, shown_group, dout);
      cs = 0;
      #`TRELEASE wlin_b = ~0;
      #`TRECOVER {csb, pd} = {{`COLUMNS{1'b1}}, 1'b1};
      if (write) begin
        #`TSETTLE wlin_b = 0;
        #`TCLEAR wlin_b = ~0;
      end
      #(start + `TCYCLE - $time);
    end
  endtask

  task write(input integer row, input integer group, input [`WORD-1:0] data);
    access(0, 1 << row, 1 << group, 1'b1, data, 1'b1);
  endtask

  task read(input integer row, input integer group);
    access("read", 1 << row, 1 << group, 1'b0, 0, 1'b0);
  endtask

  // every word of a row from its pattern, word 0 in the low bits
  task write_row(input integer row, input invert);
    for (group = 0; group < `WORDS; group = group + 1)
      write(row, group, pattern[group * `WORD +: `WORD] ^ {`WORD{invert}});
  endtask

  task read_row(input integer row);
    for (group = 0; group < `WORDS; group = group + 1)
      read(row, group);
  endtask

  initial begin
    #(`TCYCLE * 200) $display("timeout");
    $finish;
  end

  initial begin
    {wlin_b, csb, stuck, cs, din, we, pd, select} = {{`ROWS{1'b1}}, {`COLUMNS{1'b1}}, {`COLUMNS{1'b0}},
                                                    {`WORDS{1'b0}}, {`WORD{1'b0}}, 3'b011};
    {vdda, vdd, vddb, vss} = 4'b1110;
    #`TCYCLE $display("idle %b", dout);

    // the patterns, then their complements
    for (pass = 0; pass < 2; pass = pass + 1) begin
`ifdef ARRAY16
      pattern = 16'b0101_0110_1001_1010;
      write_row(0, pass);
      pattern = 16'b0001_1000_0000_1111;
      write_row(7, pass);
      pattern = 16'b0011_1110_0111_1100;
      write_row(15, pass);
      read_row(0);
      read_row(7);
      read_row(15);
`else
      pattern = 2'b10;
      write_row(0, pass);
      pattern = 2'b01;
      write_row(1, pass);
      read_row(0);
      read_row(1);
`endif
    end

    // a column of the word accessed with its CSB high
    stuck = 1 << 1;
    write(0, 0, 0);
    stuck = 0;
    read(0, 0);

    // a write with PD low
    access(0, 1 << `LAST_ROW, 1, 1'b1, ~0, 1'b0);
    read(`LAST_ROW, 0);

    // two rows at once
    write(0, `LAST_WORD, ~0);
    write(`LAST_ROW, `LAST_WORD, 0);
    access("double", 1 | 1 << `LAST_ROW, 1 << `LAST_WORD, 1'b0, 0, 1'b0);
    read(0, `LAST_WORD);
    read(`LAST_ROW, `LAST_WORD);
`ifdef ARRAY16
    read(0, 0);
    read(`LAST_ROW, 1);
`endif

    // CS at x
    write(0, `LAST_WORD, ~0);
    select = 1'bx;
    access("select", 1, 1 << `LAST_WORD, 1'b0, 0, 1'b0);
    select = 1'b1;
    read(0, `LAST_WORD);

`ifdef ARRAY16
    // two words of one row on the shared DOUT lines
    write(7, 1, 4'b0011);
    write(7, 2, 4'b0101);
    access("shared", 1 << 7, 4'b0110, 1'b0, 0, 1'b0);
    read(7, 1);
    read(7, 2);
`endif

    // the word-line supply off during a read
    write(0, `SPARE, ~0);
    write(`LAST_ROW, `SPARE, 0);
    vddb = 1'b0;
    read(0, `SPARE);
    vddb = 1'b1;
    read(`LAST_ROW, `SPARE);
`ifdef ARRAY16
    read(7, 1);
    read(7, 2);
`endif

    // the driver and array supplies off between accesses
    write(0, 0, ~0);
    vdd = 1'b0;
    #1 $display("vdd %b", dout);
    vdd = 1'b1;
    read(0, 0);
    write(0, 0, ~0);
    read(0, 0);
    vdda = 1'b0;
    #1 vdda = 1'b1;
    read(0, 0);
    $display("idle %b", dout);
    $finish;
  end
endmodule
