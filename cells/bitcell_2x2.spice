* bitcell_2x2: two rows mirrored about their shared VSS line, two columns
.subckt bitcell_2x2 BLB0 BLB1 WL0 WL1 WA0 WA1 WAB0 WAB1 VC0 VC1 VDDA VSS
xr0c0 BLB0 WL0 WA0 WAB0 VC0 VDDA VSS bitcell
xr0c1 BLB1 WL0 WA1 WAB1 VC1 VDDA VSS bitcell
xr1c0 BLB0 WL1 WA0 WAB0 VC0 VDDA VSS bitcell
xr1c1 BLB1 WL1 WA1 WAB1 VC1 VDDA VSS bitcell
.ends bitcell_2x2
