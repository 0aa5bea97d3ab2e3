* bitcell: single-ended 6T SRAM cell, sizes equal to the defaults of cells/bitcell.tcl
.subckt bitcell BLB WL WA WAB VC VDDA VSS
XMP1 Q QB VC VDDA sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMP2 QB Q VC VDDA sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.35
XMN3 X WAB Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN4 X WA QB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN5 BLB WL X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN6 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends bitcell
