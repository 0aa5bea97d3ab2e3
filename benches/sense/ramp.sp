* switching voltage of the sense inverter from a slow ramp of BLB, 0 to VDD
@LIB@
.include sense.spice
.temp @TEMP@

vdd vdd 0 @VDD@
vblb blb 0 pwl(0 0 @SECONDS@ @VDD@)
@CELL@

.control
  tran @STEP@ @SECONDS@ 0 @STEP@
  wrdata ramp.txt v(blb) v(so)
.endc
.end
