* retention voltage of independently mismatched cells by a quasi-static ramp of VC,
* and the idle rail of mismatched 32-cell columns, one for each keeper, in one run
@LIB@
.include cell.inc
.temp @TEMP@
.option gmin=1e-18 abstol=1e-18 method=gear seed=@SEED@
@OPTIONS@

@PAIRS@

* WL, WA, WAB and BLB at 0, every header gate at VDDA (off)
vvdda vdda 0 @VDD@
vramp vramp 0 pwl(0 @VDD@ @SECONDS@ @FLOOR@)

* idle columns, a checkerboard with even rows storing 1
@COLUMNS@

* ramped cells, each on the falling rail, stored 1 in xo and stored 0 in xz
@RAMPED@

* The stored levels are held by .ic while the starting point is solved, without uic,
* as in the hold runs of benches/study/hold_mc.sp.
@IC@

.control
tran 10m @SECONDS@ 0 @MAX_STEP@
let last = length(time) - 1
let tend = time[last]
let vend = v(vramp)[last]
echo end $&tend $&vend
@PRINT@
.endc
.end
