* an ideal driver: switches of 2 kohm to VDDB and 1 kohm to VSS that change over at 0.9 V, with 4 fF on WL
.subckt wldriver WLIN_B WL VDDB VSS
spull VDDB WL VSS WLIN_B pull
spush WL VSS WLIN_B VSS push
cwl WL VSS 4f
.model pull sw vt=-0.9 vh=0 ron=2k roff=1e12
.model push sw vt=0.9 vh=0 ron=1k roff=1e12
.ends wldriver
