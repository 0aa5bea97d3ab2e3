* bitcell leaf for netlister tests
.subckt bitcell BLB WL WA WAB VC VDDA VSS
X0 Q QB VC VDDA sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.35
X1 QB Q VC VDDA sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.35
X2 X WAB Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 X WA QB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X4 BLB WL X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X5 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 BLB VSS 1f
.ends bitcell
