* a bitcell that is 2 fF on WL and nothing else
.subckt bitcell BLB WL WA WAB VC VDDA VSS
cwl WL VSS 2f
.ends bitcell
