set boundary {0.100 0.000 2.415 4.990}
lappend pins {BLB m2 0.590 0.000 0.730 4.990}
lappend pins {WL m3 0.100 0.880 2.415 1.210}
lappend pins {WA m2 1.780 0.000 1.920 4.990}
lappend pins {WAB m2 1.430 0.000 1.570 4.990}
lappend pins {VC m2 0.930 0.000 1.230 4.990}
lappend pins {VDDA m1 0.100 4.830 2.415 5.150}
