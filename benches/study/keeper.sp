* idle rail, retention and leakage of a 32-cell column against the keeper length
@LIB@
.include bitcell.inc
.temp @TEMP@
.option gmin=1e-18 abstol=1e-18 method=gear
.param vdd=@VDD@ lk=@KEEPER_LENGTH@

* Every state is the end of a 1000 s transient from the stored levels. At the cold
* corners the leakage that holds a low node is below what Newton resolves, and an
* operating point or a DC sweep lands on wrong states there.
.subckt pair vc csb vdda
@PAIR@
.ends

* idle column with the header off, and the same column with it on
vdda_off vdda_off 0 {vdd}
xpoff vc_off vdda_off vdda_off pair
@OFF@
vdda_on vdda_on 0 {vdd}
von csb_on 0 0
xpon vc_on csb_on vdda_on pair
@ON@

* retention: one cell of each state on a rail ramped down over the same 1000 s
vdda_ramp vdda_ramp 0 {vdd}
vramp vramp 0 pwl(0 {vdd} 1000 @FLOOR@)
xone 0 0 0 0 vramp vdda_ramp 0 bitcell
xzero 0 0 0 0 vramp vdda_ramp 0 bitcell

.ic v(vc_off)={vdd} v(vc_on)={vdd} @IC@
.ic v(xone.q)={vdd} v(xone.qb)=0 v(xone.x)=0 v(xzero.q)=0 v(xzero.qb)={vdd} v(xzero.x)=0

.control
foreach length @LENGTHS@
  alterparam lk = $length
  reset
  tran 10n 1000 0 @MAX_STEP@
  let last = length(time) - 1
  let rail = v(vc_off)[last]
  let off = -i(vdda_off)[last]
  let on = -i(vdda_on)[last]
  let rail_on = v(vc_on)[last]
  echo rail $length $&rail $&off $&on $&rail_on
@ROWS@
  wrdata ramp.txt v(vramp) v(xone.q) v(xone.qb) v(xzero.q) v(xzero.qb)
end
.endc
.end
