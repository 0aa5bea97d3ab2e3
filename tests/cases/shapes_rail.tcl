set boundary {0.000 0.000 1.950 4.730}
lappend pins {BLB m2 0.490 0.000 0.630 4.730}
lappend pins {VC m2 0.830 0.000 1.130 4.730}
