* one access of the far row in the first cycle, as set by the parameters of operation.inc
.param wlend={tlead+twl} lineend={tlead+twl+trecover}
.csparam wlend={wlend}
vwl wl 0 pwl(0 0 {tlead} 0 {tlead+tedge} {vdd} {wlend} {vdd} {wlend+tedge} 0)
vwa wa 0 pwl(0 0 {tedge} {wa_on*vdd} {lineend} {wa_on*vdd} {lineend+tedge} 0)
vwab wab 0 pwl(0 0 {tedge} {wab_on*vdd} {lineend} {wab_on*vdd} {lineend+tedge} 0)
vpd pd 0 pwl(0 {vdd} {tedge} {(1-pd_low)*vdd} {lineend} {(1-pd_low)*vdd} {lineend+tedge} {vdd})
vcsb csb 0 pwl(0 {vdd} {tedge} 0 {lineend} 0 {lineend+tedge} {vdd})
