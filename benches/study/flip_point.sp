* net current of a stored 1 into QB forced at one level per cell, after Q and X settle in hold
@LIB@
.include cell.inc
.temp @TEMP@
.option gmin=@GMIN@ abstol=1e-18 method=gear

* WL, WA, WAB and BLB at 0
vvdda vdda 0 @VDD@
vvc vc 0 @RAIL@
vz z 0 0

* Q and X start from .ic without uic, as in the hold runs
@CELLS@

.control
tran 1m @SECONDS@ 0 @MAX_STEP@
let last = length(time) - 1
@PRINT@
.endc
.end
