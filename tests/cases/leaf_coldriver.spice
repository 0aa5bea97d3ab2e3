* column driver leaf for netlister tests
.subckt coldriver CS WE DIN SO DOUT WA WAB VDD VSS
X0 WA CS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends coldriver
