* pre-discharge leaf for netlister tests
.subckt predischarge PD WAB BLB VSS
X0 BLB PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 BLB WAB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
.ends predischarge
