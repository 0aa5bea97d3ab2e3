* pre-discharge device of one column
.subckt predischarge PD BLB VSS
XMN1 BLB PD VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
.ends
