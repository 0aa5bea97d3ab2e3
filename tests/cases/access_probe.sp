* peak and charge that one extracted bitcell draws from VC in an access, with the rail fed
* from a charged 10 pF store through a 1 ohm probe in place of a source
@LIB@
.param vdd=@VDD@
.temp @TEMP@
.include timing.inc
.include bitcell.spice
.include predischarge.spice
.include coldriver.spice
.param wa_on=@WA_ON@ pd_low=@PD_LOW@ twl=@TWL@
.param wlend={tlead+twl}
.csparam wlend={wlend}

cstore store 0 10p
rprobe store vc 1
vload vload 0 {vdd}
vdda vdda 0 {vdd}

* PD settles in the first edge and holds past the fall of WL, and WA or WAB come from the
* drawn column driver, whose CS falls trelease before WL
vwl wl 0 pwl(0 0 {tlead} 0 {tlead+tedge} {vdd} {wlend} {vdd} {wlend+tedge} 0)
vdrive drive 0 {vdd}
vcs cs 0 pwl(0 0 {tsetup} 0 {tsetup+tedge} {vdd} {wlend-trelease} {vdd} {wlend-trelease+tedge} 0)
vwe we 0 pwl(0 0 {tlead} 0 {tlead+tedge} {(1-pd_low)*vdd})
vdin din 0 {wa_on*vdd}
xdrive cs we din 0 dout wa wab drive 0 coldriver
vpd pd 0 pwl(0 {vdd} {tdischarge} {vdd} {tdischarge+tedge} {(1-pd_low)*vdd})

xacc blb wl wa wab vc vdda 0 bitcell
xpd pd wab blb 0 predischarge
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
