* switching voltage of the sense inverter, BLB swept from 0 to VDD
@LIB@
.include sense.spice
.temp @TEMP@

vdd vdd 0 @VDD@
vblb blb 0 0
@CELL@

.control
  dc vblb 0 @VDD@ @STEP@
  wrdata sweep.txt v(blb) v(so)
.endc
.end
