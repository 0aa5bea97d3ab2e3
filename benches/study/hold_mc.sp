* stored state of independently mismatched cells in hold, from the stored levels
@LIB@
.include cell.inc
.temp @TEMP@
.option gmin=1e-18 abstol=1e-18 method=gear seed=@SEED@
.param mismatch_factor=@FACTOR@

* WL, WA, WAB and BLB at 0
vvdda vdda 0 @VDD@
vvc vc 0 @RAIL@
vz z 0 0

* The low node, the high node and X are held by .ic while the starting point is
* solved, and no uic is used. With uic the body nodes that the kit's models add to
* every MOSFET start at 0 V and forward-bias the PMOS drains for the first
* nanoseconds, which flips stored 1s that a slow ramp keeps.
@CELLS@

.control
tran 1m @SECONDS@ 0 @MAX_STEP@
let last = length(time) - 1
let supply = -i(vvc)[last]
echo current $&supply
@PRINT@
.endc
.end
