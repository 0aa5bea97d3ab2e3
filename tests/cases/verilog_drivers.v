// testbench of the word-line and column driver models over every input level
module drivers_tb;
  reg wlin_b, cs, we, din, so, vdd, vddb, vss;
  wire vdd_net = vdd, vddb_net = vddb, vss_net = vss;
  wire wl, dout, wa, wab;
  reg [0:3] level;
  integer first, second, third, fourth;

  wldriver row (.WLIN_B(wlin_b), .WL(wl), .VDDB(vddb_net), .VSS(vss_net));
  coldriver column (.CS(cs), .WE(we), .DIN(din), .SO(so), .DOUT(dout), .WA(wa), .WAB(wab),
    .VDD(vdd_net), .VSS(vss_net));

  initial begin
    level = 4'b01xz;
    {vdd, vddb, vss} = 3'b110;
    for (first = 0; first < 4; first = first + 1)
      for (second = 0; second < 4; second = second + 1) begin
        {wlin_b, vddb} = {level[first], level[second]};
        #1 $display("wldriver %b %b %b", wlin_b, vddb, wl);
      end

    // every input with VDD on and off
    vddb = 1'b1;
    for (first = 0; first < 4; first = first + 1)
      for (second = 0; second < 4; second = second + 1)
        for (third = 0; third < 4; third = third + 1)
          for (fourth = 0; fourth < 4; fourth = fourth + 1) begin
            {cs, we, din, so} = {level[first], level[second], level[third], level[fourth]};
            vdd = 1'b1;
            #1 $display("coldriver %b%b%b%b 1 %b%b%b", cs, we, din, so, wa, wab, dout);
            vdd = 1'b0;
            #1 $display("coldriver %b%b%b%b 0 %b%b%b", cs, we, din, so, wa, wab, dout);
          end

    // ground lifted
    {wlin_b, cs, we, din, so, vdd, vss} = 7'b0101011;
    #1 $display("ground %b %b%b%b", wl, wa, wab, dout);
    $finish;
  end
endmodule
