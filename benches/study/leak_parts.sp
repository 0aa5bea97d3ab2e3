* where the hold leakage of one cell of each stored value goes, against the rail VC
* The cells' wells are on VDDA at VDD, BLB and VSS each have their own source at 0 V,
* and WL, WA and WAB are at 0. The leakage enters through VC and the well and leaves
* through BLB (the switches MN3 or MN4 and MN5) and VSS (the footer and the junctions).
@LIB@
.include bitcell.inc
.temp @TEMP@
.option gmin=1e-18 abstol=1e-18 method=gear
.param vc=@VDD@

vdda vdda 0 @VDD@
vwell1 well1 vdda 0
vwell0 well0 vdda 0
vc1 vc1 0 {vc}
vc0 vc0 0 {vc}
vblb1 blb1 0 0
vblb0 blb0 0 0
vss1 vss1 0 0
vss0 vss0 0 0
xone blb1 0 0 0 vc1 well1 vss1 bitcell
xzero blb0 0 0 0 vc0 well0 vss0 bitcell
.ic v(xone.q)={vc} v(xone.qb)=0 v(xone.x)=0 v(xzero.q)=0 v(xzero.qb)={vc} v(xzero.x)=0

.control
foreach level @LEVELS@
  alterparam vc = $level
  reset
  tran 10n 1000 0 10
  let last = length(time) - 1
  let rail = -i(vc1)[last] - i(vc0)[last]
  let well = -i(vwell1)[last] - i(vwell0)[last]
  let blb = i(vblb1)[last] + i(vblb0)[last]
  let vss = i(vss1)[last] + i(vss0)[last]
  let one = v(xone.q)[last] - v(xone.qb)[last]
  let zero = v(xzero.qb)[last] - v(xzero.q)[last]
  echo parts $level $&rail $&well $&blb $&vss $&one $&zero
end
.endc
.end
