* parametrised copy of the bitcell for the sizing study
* sizes come from the global parameters wp, lp1 (MP1 length), lp2 (MP2 length), lsw (MN3 to
* MN5 length), wf and lf
* drain and source diffusions are estimated as W x 0.29 um with perimeter 2 (W + 0.29) um

.subckt bitcell_study BLB WL WA WAB VC VDDA VSS
xmp1 Q QB VC VDDA sky130_fd_pr__pfet_01v8_hvt w={wp} l={lp1}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp2 QB Q VC VDDA sky130_fd_pr__pfet_01v8_hvt w={wp} l={lp2}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn3 X WAB Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l={lsw}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 X WA QB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l={lsw}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5 BLB WL X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l={lsw}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn6 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w={wf} l={lf}
+ ad={wf*0.29} as={wf*0.29} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
.ends bitcell_study
