* sense leaf for netlister tests
.subckt sense BLB SO VDD VSS
X0 SO BLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 SO BLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends sense
