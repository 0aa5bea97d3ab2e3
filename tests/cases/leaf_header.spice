* header leaf for netlister tests
.subckt header CSB VC VDDA VSS
X0 VC CSB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X1 VDDA VDDA VC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
.ends header
