// testbench of the column model: sram_32x1 with ROWS32 defined, else sram_2x1
`ifdef ROWS32
`define COLUMN sram_32x1
`define FIRST 3
`define SECOND 30
`else
`define COLUMN sram_2x1
`define FIRST 0
`define SECOND 1
`endif

module column_tb;
  reg [31:0] wl;
  reg wa, wab, pd, csb, vdda, vdd, vss;
  wire vdda_net = vdda, vdd_net = vdd, vss_net = vss;
  wire so;
  integer step;

  `COLUMN column (
    .WL0(wl[0]), .WL1(wl[1]),
`ifdef ROWS32
    .WL2(wl[2]), .WL3(wl[3]), .WL4(wl[4]), .WL5(wl[5]), .WL6(wl[6]), .WL7(wl[7]),
    .WL8(wl[8]), .WL9(wl[9]), .WL10(wl[10]), .WL11(wl[11]), .WL12(wl[12]), .WL13(wl[13]),
    .WL14(wl[14]), .WL15(wl[15]), .WL16(wl[16]), .WL17(wl[17]), .WL18(wl[18]), .WL19(wl[19]),
    .WL20(wl[20]), .WL21(wl[21]), .WL22(wl[22]), .WL23(wl[23]), .WL24(wl[24]), .WL25(wl[25]),
    .WL26(wl[26]), .WL27(wl[27]), .WL28(wl[28]), .WL29(wl[29]), .WL30(wl[30]), .WL31(wl[31]),
`endif
    .WA0(wa), .WAB0(wab), .CSB0(csb), .SO0(so), .PD(pd),
    .VDDA(vdda_net), .VDD(vdd_net), .VSS(vss_net));

  task rest;
    begin
      wl = 0;
      #1 {wa, wab, pd, csb} = 4'b0011;
      #1;
    end
  endtask

  // controls first, then the word lines, and SO printed while they are high
  task cycle(input [8*8-1:0] label, input integer row, input [31:0] rows, input [3:0] lines);
    begin
      {wa, wab, pd, csb} = lines;
      #1 wl = rows;
      #1 $display("%0s %0d %b", label, row, so);
      rest;
    end
  endtask

  // every write is followed by the clear
  task write(input integer row, input value);
    begin
      cycle("write", row, 1 << row, {value, !value, 2'b10});
      clear(1'b0);
    end
  endtask

  task read(input [8*8-1:0] label, input integer row);
    cycle(label, row, 1 << row, 4'b1000);
  endtask

  task clear(input select);
    begin
      {wa, wab, pd, csb} = {3'b001, select};
      #1 wl = ~0;
      #1 rest;
    end
  endtask

  task check(input value);
    begin
      write(`FIRST, value);
      write(`SECOND, !value);
      read("written", `FIRST);
      read("written", `SECOND);

      // every control but WA with WAB, word lines low
      for (step = 0; step < 16; step = step + 1)
        if (step[3:2] != 2'b11)
          #1 {wa, wab, pd, csb} = step[3:0];
      rest;
      read("held", `FIRST);
      read("held", `SECOND);

      clear(1'b1);
      read("cleared", `FIRST);
      read("cleared", `SECOND);
    end
  endtask

  initial begin
    {vdda, vdd, vss} = 3'b110;
    rest;
    $display("rest %b", so);
    check(1'b1);
    check(1'b0);

    // access of the idle column
    cycle("idle", `FIRST, 1 << `FIRST, 4'b1001);
    read("after", `FIRST);
    read("after", `SECOND);

    // two rows at once
    write(`FIRST, 1'b1);
    write(`SECOND, 1'b0);
    cycle("double", `FIRST, 1 << `FIRST | 1 << `SECOND, 4'b1000);
    read("after", `FIRST);
    read("after", `SECOND);

    // write 0 with the bitline floating
    write(`FIRST, 1'b1);
    write(`SECOND, 1'b1);
    cycle("floating", `FIRST, 1 << `FIRST, 4'b0100);
    read("after", `FIRST);
    read("after", `SECOND);

    // WA with WAB, no row selected
    write(`FIRST, 1'b0);
    write(`SECOND, 1'b1);
    {wa, wab} = 2'b11;
    #1 $display("crossed %b", so);
    rest;
    read("after", `FIRST);
    read("after", `SECOND);

    // a read on the bitline left high by the one before
    write(`FIRST, 1'b0);
    write(`SECOND, 1'b1);
    {wa, wab, pd, csb} = 4'b1000;
    #1 wl = 1 << `FIRST;
    #1 wl = 0;
    #1 $display("kept %0d %b", `FIRST, so);
    wl = 1 << `SECOND;
    #1 $display("stale %0d %b", `SECOND, so);
    rest;
    read("after", `FIRST);
    read("after", `SECOND);

    // supplies and PD at x
    pd = 1'bx;
    #1 $display("pd %b", so);
    rest;
    write(`FIRST, 1'b1);
    vdd = 0;
    #1 $display("vdd %b", so);
    vdd = 1;
    #1 $display("rest %b", so);
    read("after", `FIRST);
    vdda = 0;
    #1 $display("vdda %b", so);
    vdda = 1;
    #1 rest;
    read("after", `FIRST);
    $finish;
  end
endmodule
