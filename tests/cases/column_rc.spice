* two-row column with resistance, a test input of the column report
.subckt sram_2x1 WL0 WL1 WA0 WAB0 CSB0 SO0 PD VDDA VDD VSS
X0 VC0__1 CSB0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15
X1 VC0__2 CSB0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15
X2 xr1c0_q xr1c0_qb VC0__4 VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.4
X3 xr1c0_qb xr1c0_q VC0__4 VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.25
X4 xr0c0_q xr0c0_qb VC0__5 VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.4
R0 VC0__1 VC0__2 1.0
R1 VC0__2 VC0__3 2.0
R2 VC0__3 VC0 1.5
R3 VC0 VC0__4
+ 0.5
R4 VC0__3 VC0__5 0.25
Cw0 BLB0 VC0 0.5f
Cw1 BLB0__1 VSS 1.25f
Cw2 BLB0 BLB0__1 9f
Cw3 VSS BLB0__1 250a
.ends
