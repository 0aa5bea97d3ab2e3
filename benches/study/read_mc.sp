* read of a stored 0 by independently mismatched cells, each on its own 32-row bitline
@LIB@
.include bitcell_study.spice
.include bitline.inc
.temp @TEMP@
.option seed=@SEED@
.param vdd=@VDD@ boost=0.19 cwire=@CWIRE@
.param @FIRST@

* the timing of read.sp, VC = VDD, WL at VDD and boosted
vvdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vwa wa 0 pwl(0 0 0.3n 0 0.35n {vdd} 5.7n {vdd} 5.75n 0)
vwab wab 0 0
vwl wl 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
vwlb wlb 0 pwl(0 0 0.5n 0 0.55n {vdd+boost} 5.5n {vdd+boost} 5.55n 0)
@CELLS@

.control
tran 2p 12n 0 10p
@PRINT@
.endc
.end
