* peak and charge that one extracted bitcell draws from VC in an access, with the rail fed
* from a charged 10 pF store through a 1 ohm probe in place of a source
@LIB@
.param vdd=@VDD@
.temp @TEMP@
.include timing.inc
.include bitcell.spice
.include predischarge.spice
.param wa_on=@WA_ON@ wab_on=@WAB_ON@ pd_low=@PD_LOW@ twl=@TWL@
.param wlend={tlead+twl}
.csparam wlend={wlend}

cstore store 0 10p
rprobe store vc 1
vload vload 0 {vdd}
vdda vdda 0 {vdd}

* WA, WAB and PD settle in the first edge and hold past the fall of WL
vwl wl 0 pwl(0 0 {tlead} 0 {tlead+tedge} {vdd} {wlend} {vdd} {wlend+tedge} 0)
vwa wa 0 pwl(0 0 {tedge} {wa_on*vdd})
vwab wab 0 pwl(0 0 {tedge} {wab_on*vdd})
vpd pd 0 pwl(0 {vdd} {tedge} {(1-pd_low)*vdd})

xacc blb wl wa wab vc vdda 0 bitcell
xpd pd blb 0 predischarge
.include load.inc
.ic v(store)={vdd}

.control
let stop = wlend + 100p
tran 10p $&stop
let drop = v(store) - v(vc)
meas tran peak_v max drop from=$&tlead to=$&wlend
meas tran integral integ drop from=$&tlead to=$&wlend
meas tran start_v find v(store) at=$&tlead
meas tran end_v find v(store) at=$&wlend
let peak = peak_v / 1
let probe_charge = integral / 1
let store_charge = 10p * (start_v - end_v)
echo peak = $&peak
echo probe_charge = $&probe_charge
echo store_charge = $&store_charge
.endc
.end
