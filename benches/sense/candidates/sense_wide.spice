* sense inverter candidate wide, nfetlvt 2.0/0.5 and pfet 0.42/2.0, with the wiring capacitances of the drawn cell's extraction
.subckt sense BLB SO VDD VSS
XMN1 SO BLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5
XMP1 SO BLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
Cw0 BLB SO 1.9562e-16
Cw1 BLB VDD 3.7045e-16
Cw2 BLB VSS 6.8315e-16
Cw3 SO VDD 1.8557e-16
Cw4 SO VSS 3.6144e-16
Cw5 VDD VSS 9.2629e-16
.ends sense
