* header leaf for netlister tests
.subckt header CSB VC VDDA
X0 VC CSB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X1 VC VC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2
.ends header
