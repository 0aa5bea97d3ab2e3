* rail droop of a column whose header is replaced by its linear resistance at 80 mV
@LIB@
.param vdd=@VDD@
.csparam vdd={vdd}
.temp @TEMP@
.include timing.inc
.include column.spice
.include coldriver.spice
.param wa_on=@WA_ON@ pd_low=@PD_LOW@ twl=@TWL@
.param wlend={tlead+twl}
.csparam wlend={wlend}

vdda vdda 0 {vdd}
vwloff wloff 0 0
vwl wl 0 pwl(0 0 {tlead} 0 {tlead+tedge} {vdd} {wlend} {vdd} {wlend+tedge} 0)
vdrive drive 0 {vdd}
vcs cs 0 pwl(0 0 {tsetup} 0 {tsetup+tedge} {vdd} {wlend-trelease} {vdd} {wlend-trelease+tedge} 0)
vwe we 0 pwl(0 0 {tlead} 0 {tlead+tedge} {(1-pd_low)*vdd})
vdin din 0 {wa_on*vdd}
xdrive cs we din 0 dout wa wab drive 0 coldriver
vpd pd 0 pwl(0 {vdd} {tdischarge} {vdd} {tdischarge+tedge} {(1-pd_low)*vdd})
vcsb csb 0 0
.include column.inc

.control
let stop = wlend + 100p
tran 10p $&stop
meas tran far min v(@FAR@) from=$&tlead to=$&wlend
let droop = vdd - far
echo droop = $&droop
.endc
.end
