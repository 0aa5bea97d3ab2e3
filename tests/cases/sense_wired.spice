* sense inverter with its capacitors written in several forms, for the sum on BLB
.subckt sense BLB SO
+ VDD VSS
XMN1 SO BLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XMP1 SO BLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
C1 BLB SO 2e-16
C2 VSS blb 0.5f
c3 BLB VDD
+ 1.5fF
C4 SO VSS 9f
* C5 BLB VSS 100f
.ends
