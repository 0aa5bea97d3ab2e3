* access current of one extracted bitcell on the bitline of a column
@LIB@
.param vdd=@VDD@
.csparam vdd={vdd}
.include timing.inc
.include operation.inc
.include access.inc
.include bitcell.spice
.include predischarge.spice

* the accessed cell draws from vc alone; the other rows and the pre-discharge cell load the bitline
vvc vc 0 {vdd}
vload vload 0 {vdd}
vdda vdda 0 {vdd}
xacc blb wl wa wab vc vdda 0 bitcell
xpd pd wab blb 0 predischarge
.include load.inc

.control
let check0 = tlead / 2
let check1 = tcycle - tedge
foreach celsius @TEMPS@
  option temp = $celsius
  tran 10p $&tcycle
  meas tran supply min i(vvc) from=$&tlead to=$&wlend
  let current = -supply
  echo access $celsius $&current
  foreach check 0 1
    let at = check{$check}
    meas tran q find v(xacc.q) at=$&at
    meas tran qb find v(xacc.qb) at=$&at
    echo cell $celsius $check acc $&q $&qb
  end
end
.endc
.end
