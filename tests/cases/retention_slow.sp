* retention ramp of one cell of each state, ten times slower than the keeper run
@LIB@
.include bitcell.inc
.param vdd=@VDD@
.temp @TEMP@
.option gmin=1e-18 abstol=1e-18 method=gear

vdda vdda 0 {vdd}
vramp vramp 0 pwl(0 {vdd} 10000 @FLOOR@)
xone 0 0 0 0 vramp vdda 0 bitcell
xzero 0 0 0 0 vramp vdda 0 bitcell
.ic v(xone.q)={vdd} v(xone.qb)=0 v(xone.x)=0 v(xzero.q)=0 v(xzero.qb)={vdd} v(xzero.x)=0

.control
tran 100n 10000 0 50
wrdata ramp.txt v(vramp) v(xone.q) v(xone.qb) v(xzero.q) v(xzero.qb)
.endc
.end
