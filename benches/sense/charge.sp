* BLB load of the sense inverter: charge drawn by a step of BLB from 0 to the read level
@LIB@
.include sense.spice
.temp @TEMP@

* 1 ns edge from 1 ns, then 10 ns to settle
vdd vdd 0 @VDD@
vblb blb 0 pwl(0 0 1n 0 2n @LEVEL@)
@CELL@

.control
  tran 1p 12n 0 5p
  meas tran early integ i(vblb) from=0 to=8n
  meas tran late integ i(vblb) from=0 to=12n
  let charge_8ns = -early
  let charge_12ns = -late
  echo charge_8ns = $&charge_8ns
  echo charge_12ns = $&charge_12ns
.endc
.end
