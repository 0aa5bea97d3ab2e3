* an ideal inverter of gain -2 with 10 fF on BLB, whose switching voltage is VDD/3
.subckt sense BLB SO VDD VSS
bso SO VSS v=v(VDD,VSS)-2*v(BLB,VSS)
cblb BLB VSS 10f
.ends sense
