set boundary {0.000 0.000 1.950 4.730}
lappend pins {BLB m2 0.490 0.000 0.630 4.730}
lappend pins {VSS m1 0.000 -0.160 1.950 0.160}
