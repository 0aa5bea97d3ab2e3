* column driver in the form Magic extracts it, cut down to its WA driver, for the wiring sum
.subckt coldriver CS WE DIN SO DOUT WA WAB VDD VSS
X0 WA wa_n VDD VDD sky130_fd_pr__pfet_01v8 ad=0.17875 pd=1.2 as=0.17875 ps=1.2 w=0.65 l=0.15
X1 WA wa_n VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1485 pd=1.09 as=0.1485 ps=1.09 w=0.54 l=0.15
Cw0 WA VSS 1.2f
Cw1 VDD WA 0.5e-15
Cw2 WA WAB 3e-16
Cw3 WAB VSS 2f
C4 wa_n WA 0.1f
.ends
