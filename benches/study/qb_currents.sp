* currents into QB of a stored 1 that has settled by leakage in hold
@LIB@
.include cell.inc
.temp @TEMP@
.option gmin=@GMIN@ abstol=1e-18 method=gear

* WL, WA, WAB and BLB at 0
vvdda vdda 0 @VDD@
vvc vc 0 @RAIL@
vz z 0 0
xc z z z z vc vdda 0 cell

* No uic: with it the body nodes that the kit's models add to every MOSFET start
* at 0 V and forward-bias the PMOS drains, which flips stored 1s.
.ic v(xc.q)=@RAIL@ v(xc.qb)=0 v(xc.x)=0

.control
tran 1m @SECONDS@ 0 @MAX_STEP@
let last = length(time) - 1
let supply = -i(vvc)[last]
echo supply $&supply
@PRINT@
.endc
.end
