// testbench of four bitcell leaves wired as a column of the array, each word line through a
// wldriver leaf and WA and WAB from one coldriver leaf, on the edges of benches/timing.inc, which
// the test defines in units of 10 ps
module leaf_column_tb;
  reg [3:0] wlin_b;
  reg cs, we, din, pd, csb, vdd, vss;
  wire vdd_net = vdd, vss_net = vss;
  wire [3:0] wl;
  wire wa, wab, blb, vc, so, dout;
  time start;

  genvar row;
  generate
    for (row = 0; row < 4; row = row + 1) begin : rows
      wldriver driver (.WLIN_B(wlin_b[row]), .WL(wl[row]), .VDDB(vdd_net), .VSS(vss_net));
      bitcell store (.BLB(blb), .WL(wl[row]), .WA(wa), .WAB(wab), .VC(vc), .VDDA(vdd_net), .VSS(vss_net));
    end
  endgenerate

  header select (.CSB(csb), .VC(vc), .VDDA(vdd_net), .VSS(vss_net));
  predischarge ground (.PD(pd), .WAB(wab), .BLB(blb), .VSS(vss_net));
  sense inverter (.BLB(blb), .SO(so), .VDD(vdd_net), .VSS(vss_net));
  coldriver column (.CS(cs), .WE(we), .DIN(din), .SO(so), .DOUT(dout), .WA(wa), .WAB(wab), .VDD(vdd_net),
                    .VSS(vss_net));

  // One cycle as in verilog_array.v. A read prints DOUT as CS falls, and a write ends with the
  // clear of every row.
  task access(input integer line, input write, input data);
    begin
      start = $time;
      {csb, we, din} = {2'b00, data};
      #`TSETUP cs = 1;
      #(`TDISCHARGE - `TSETUP) pd = write;
      #(`TLEAD - `TDISCHARGE) wlin_b = ~(4'b1 << line);
      we = write;
      if (write)
        #(`TWRITE - `TRELEASE);
      else begin
        #(`TREAD - `TRELEASE);
        $display("read %0d %b", line, dout);
      end
      cs = 0;
      #`TRELEASE wlin_b = 4'b1111;
      #`TRECOVER {csb, pd} = 2'b11;
      if (write) begin
        #`TSETTLE wlin_b = 0;
        #`TCLEAR wlin_b = 4'b1111;
      end
      #(start + `TCYCLE - $time);
    end
  endtask

  initial begin
    {wlin_b, cs, we, din, pd, csb} = 9'b1111_00011;
    {vdd, vss} = 2'b10;
    #`TCYCLE;

    // a write 0 of rows 2 and 3 while other rows hold data
    access(0, 1'b1, 1'b0);
    access(1, 1'b1, 1'b1);
    access(2, 1'b1, 1'b0);
    access(3, 1'b1, 1'b1);
    access(3, 1'b1, 1'b1);
    access(3, 1'b0, 1'b0);
    access(3, 1'b1, 1'b0);
    access(3, 1'b0, 1'b0);
    access(0, 1'b0, 1'b0);
    access(1, 1'b0, 1'b0);
    access(2, 1'b0, 1'b0);
    $finish;
  end
endmodule
