* header pair of one column: hvt header in three fingers and the diode-connected keeper
.subckt header CSB VC VDDA
XMH1 VC CSB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
XMH2 VC CSB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
XMH3 VC CSB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
XMK VC VC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2.0
.ends
