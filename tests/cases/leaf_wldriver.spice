* word-line driver leaf for netlister tests
.subckt wldriver WLIN_B WL VDDB VSS
X0 WL WLIN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 WL WLIN_B VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends wldriver
