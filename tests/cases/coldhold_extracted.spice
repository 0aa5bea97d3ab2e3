* bitcell in the form Magic extracts it, with MP2 and MN4 drawn source first, for coldhold tests
.subckt bitcell BLB WL WA WAB VC VDDA VSS
X0 q qb VC VDDA sky130_fd_pr__pfet_01v8_hvt ad=0.285 pd=2.57 as=0.14 ps=1.28 w=1 l=0.5
X1 x WL BLB VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1274 pd=0.885 as=0.1197 ps=1.41 w=0.42 l=0.15
X2 q qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.08715 pd=0.835 as=0.126 ps=1.44 w=0.42 l=0.15
X3 qb WA x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1274 ps=0.885 w=0.42 l=0.15
X4 x WAB q VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1274 pd=0.885 as=0.08715 ps=0.835 w=0.42 l=0.15
X5 VC q qb VDDA sky130_fd_pr__pfet_01v8_hvt
+ ad=0.14 pd=1.28 as=0.285 ps=2.57 w=1 l=0.35
Cw5 BLB qb 1.4899e-16
Cw38 q qb 3.539e-16
.ends bitcell
