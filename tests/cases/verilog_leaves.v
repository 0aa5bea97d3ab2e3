// testbench of one bitcell with the header, pre-discharge and sense leaves on its bitline
module leaves_tb;
  reg wl, wa, wab, pd, csb, vdda, vdd, vss;
  wire vdda_net = vdda, vdd_net = vdd, vss_net = vss;
  wire blb, vc, so;

  bitcell store (.BLB(blb), .WL(wl), .WA(wa), .WAB(wab), .VC(vc), .VDDA(vdda_net), .VSS(vss_net));
  header select (.CSB(csb), .VC(vc), .VDDA(vdda_net), .VSS(vss_net));
  predischarge ground (.PD(pd), .BLB(blb), .VSS(vss_net));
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

  initial begin
    {wl, wa, wab, pd, csb} = 5'b00011;
    {vdda, vdd, vss} = 3'b110;
    #1 $display("rest %b", so);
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
