* charge check of the read: BLB level at WL fall against the charge the cell delivered
@LIB@
.include bitcell_study.spice
.include bitline.inc
.temp @TEMP@
.param vdd=@VDD@ cwire=@CWIRE@
.param @FIRST@

* the read of read.sp with WL at VDD
vvdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vwa wa 0 pwl(0 0 0.3n 0 0.35n {vdd} 5.7n {vdd} 5.75n 0)
vwab wab 0 0
vwl wl 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
xcell cellblb wl wa wab vdd vdd 0 bitcell_study
vmeas blb cellblb 0
xload blb pd vdd 0 bitline
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* a second bitline charged by 10 uA once PD is off, for its capacitance
iramp 0 ramp pwl(0 0 0.35n 0 0.36n 10u)
xramp ramp pd vdd 0 bitline

.control
tran 2p 6n 0 5p
meas tran level find v(blb) at=5.525n
meas tran charge integ i(vmeas) from=0.35n to=5.525n
meas tran tramp when v(ramp)=$&level rise=1
let cap = 10u * (tramp - 0.355n) / level
let estimate = -charge / cap
let charge_fc = -charge * 1e15
let cap_ff = cap * 1e15
echo "blb_v = $&level"
echo "cell_charge_fc = $&charge_fc"
echo "bitline_ff = $&cap_ff"
echo "estimate_v = $&estimate"
.endc
.end
