* second measure of the read: 1 ps steps, the waveforms written out and their extremes found in orogate.study
@LIB@
.include bitcell_study.spice
.include bitline.inc
.temp @TEMP@
.param vdd=@VDD@ boost=0.19 cwire=@CWIRE@
.param @FIRST@

* the reads of read.sp
vvdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vwa wa 0 pwl(0 0 0.3n 0 0.35n {vdd} 5.7n {vdd} 5.75n 0)
vwab wab 0 0
vwl wl 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
vwlb wlb 0 pwl(0 0 0.5n 0 0.55n {vdd+boost} 5.5n {vdd+boost} 5.55n 0)
xcell blb wl wa wab vdd vdd 0 bitcell_study
xload blb pd vdd 0 bitline
xcellb blbb wlb wa wab vdd vdd 0 bitcell_study
xloadb blbb pd vdd 0 bitline
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd} v(xcellb.q)=0 v(xcellb.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 1p 12n 0 1p
wrdata read.txt v(vdd) v(wl) v(xcell.q) v(xcell.qb) v(blb) v(wlb) v(xcellb.q) v(xcellb.qb) v(blbb)
.endc
.end
