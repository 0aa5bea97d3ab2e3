* bitcell candidate with the footer MN6 at 0.42/0.25, otherwise as drawn
* typed from the schematic of design/cells.toml with drain and source areas W x 0.29 um, for the candidate table (doc/periphery.rst)
.subckt bitcell BLB WL WA WAB VC VDDA VSS
XMP1 Q QB VC VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP2 QB Q VC VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN3 X WAB Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 X WA QB VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 BLB WL X VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell
