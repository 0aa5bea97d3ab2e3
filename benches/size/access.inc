* one access of the far row in the first cycle, as set by the parameters of operation.inc
* WA and WAB come from the drawn column driver on a supply of its own, with the edges of
* benches/timing.inc. CS rises tsetup into the cycle and falls trelease before WL, WE of a write
* rises with WLIN_B, and PD of a read falls tdischarge into the cycle.
.include coldriver.spice
.param wlend={tlead+twl} release={tlead+twl-trelease} lineend={tlead+twl+trecover}
.csparam wlend={wlend}
vwl wl 0 pwl(0 0 {tlead} 0 {tlead+tedge} {vdd} {wlend} {vdd} {wlend+tedge} 0)
vdrive drive 0 {vdd}
vcs cs 0 pwl(0 0 {tsetup} 0 {tsetup+tedge} {vdd} {release} {vdd} {release+tedge} 0)
vwe we 0 pwl(0 0 {tlead} 0 {tlead+tedge} {(1-pd_low)*vdd})
vdin din 0 {wa_on*vdd}
xdrive cs we din 0 dout wa wab drive 0 coldriver
vpd pd 0 pwl(0 {vdd} {tdischarge} {vdd} {tdischarge+tedge} {(1-pd_low)*vdd} {lineend} {(1-pd_low)*vdd} {lineend+tedge} {vdd})
vcsb csb 0 pwl(0 {vdd} {tedge} 0 {lineend} 0 {lineend+tedge} {vdd})
