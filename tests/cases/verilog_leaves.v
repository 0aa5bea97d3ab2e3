// testbench of one bitcell with the header, pre-discharge and sense leaves on its bitline, on the
// edges of benches/timing.inc with TCYCLE defined (in units of 10 ps), else in unit steps
module leaves_tb;
  reg wl, wa, wab, pd, csb, vdda, vdd, vss;
  wire vdda_net = vdda, vdd_net = vdd, vss_net = vss;
  wire blb, vc, so;

  bitcell store (.BLB(blb), .WL(wl), .WA(wa), .WAB(wab), .VC(vc), .VDDA(vdda_net), .VSS(vss_net));
  header select (.CSB(csb), .VC(vc), .VDDA(vdda_net), .VSS(vss_net));
  predischarge ground (.PD(pd), .WAB(wab), .BLB(blb), .VSS(vss_net));
  sense inverter (.BLB(blb), .SO(so), .VDD(vdd_net), .VSS(vss_net));

  task cycle(input [8*8-1:0] label, input [3:0] lines);
    begin
      {wa, wab, pd, csb} = lines;
      #1 wl = 1;
      #1 $display("%0s %b", label, so);
      wl = 0;
      #1 {wa, wab, pd, csb} = 4'b0011;
      #1;
    end
  endtask

`ifdef TCYCLE
  time start;

  // WA rises tsetup into the cycle, PD of a read falls tdischarge into it, and a write takes WA
  // and WAB to its data a step after WL rises, as the column driver does when WE rises with
  // WLIN_B. WA and WAB fall trelease before WL, and every write is followed by the clear.
  task access(input [8*8-1:0] label, input [3:0] lines);
    begin
      start = $time;
      csb = lines[0];
      #`TSETUP {wa, wab} = 2'b10;
      #(`TDISCHARGE - `TSETUP) pd = lines[1];
      #(`TLEAD - `TDISCHARGE) wl = 1;
      #1 {wa, wab} = lines[3:2];
      if (lines[1])
        #(`TWRITE - `TRELEASE - 1);
      else
        #(`TREAD - `TRELEASE - 1);
      $display("%0s %b", label, so);
      {wa, wab} = 2'b00;
      #`TRELEASE wl = 0;
      #`TRECOVER {pd, csb} = 2'b11;
      if (lines[1]) begin
        #`TSETTLE wl = 1;
        #`TCLEAR wl = 0;
      end
      #(start + `TCYCLE - $time);
    end
  endtask
`endif

  initial begin
    {wl, wa, wab, pd, csb} = 5'b00011;
    {vdda, vdd, vss} = 3'b110;
    #1 $display("rest %b", so);

`ifdef TCYCLE
    access("write", 4'b1010);
    access("read", 4'b1000);
    access("read", 4'b1000);
    access("write", 4'b0110);
    access("read", 4'b1000);
    access("read", 4'b1000);
    $finish;
`endif

    cycle("write", 4'b1010);
    cycle("read", 4'b1000);
    cycle("write", 4'b0110);
    cycle("read", 4'b1000);
    cycle("idle", 4'b1001);
    cycle("read", 4'b1000);
    cycle("write", 4'b1010);
    vdd = 0;
    #1 $display("vdd %b", so);
    vdd = 1;
    pd = 1'bx;
    #1 $display("pd %b", so);
    pd = 1;

    // supplies of the rail and the bitline
    csb = 0;
    #1 $display("rail %b", vc);
    vdda = 0;
    #1 $display("rail %b", vc);
    {vdda, csb} = 2'b11;
    #1 $display("rail %b", vc);
    cycle("read", 4'b1000);
    cycle("write", 4'b1010);
    vss = 1;
    #1 $display("bitline %b", blb);
    vss = 0;
    cycle("read", 4'b1000);

    // WA with WAB and no word line joins Q to QB through X
    cycle("write", 4'b1010);
    cycle("read", 4'b1000);
    {wa, wab} = 2'b11;
    #1 {wa, wab} = 2'b00;
    cycle("read", 4'b1000);
    $finish;
  end
endmodule
