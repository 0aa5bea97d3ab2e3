* idle column of 32 cells as one cell of each state whose currents are mirrored 15 times more
@LIB@
.include bitcell.inc
.param vdd=@VDD@
.temp @TEMP@
.option gmin=1e-18 abstol=1e-18 method=gear

.subckt pair vc csb vdda
@PAIR@
.ends

* the column: two cells, each with probes on VC and VDDA, and the mirrors of the other 30
.subckt column vc vdda
vc1 vc c1 0
va1 vdda a1 0
x1 0 0 0 0 c1 a1 0 bitcell
vc0 vc c0 0
va0 vdda a0 0
x0 0 0 0 0 c0 a0 0 bitcell
fc1 vc 0 vc1 15
fa1 vdda 0 va1 15
fc0 vc 0 vc0 15
fa0 vdda 0 va0 15
.ends

vdd_off vdd_off 0 {vdd}
xpoff vc_off vdd_off vdd_off pair
xcoff vc_off vdd_off column
vdd_on vdd_on 0 {vdd}
xpon vc_on 0 vdd_on pair
xcon vc_on vdd_on column

.ic v(vc_off)={vdd} v(vc_on)={vdd}
.ic v(xcoff.x1.q)={vdd} v(xcoff.x1.qb)=0 v(xcoff.x1.x)=0 v(xcoff.x0.q)=0 v(xcoff.x0.qb)={vdd} v(xcoff.x0.x)=0
.ic v(xcon.x1.q)={vdd} v(xcon.x1.qb)=0 v(xcon.x1.x)=0 v(xcon.x0.q)=0 v(xcon.x0.qb)={vdd} v(xcon.x0.x)=0

.control
tran 10n 1000 0 5
let last = length(time) - 1
let rail = v(vc_off)[last]
let off = -i(vdd_off)[last]
let on = -i(vdd_on)[last]
let one_q = v(xcoff.x1.q)[last]
let one_qb = v(xcoff.x1.qb)[last]
let zero_q = v(xcoff.x0.q)[last]
let zero_qb = v(xcoff.x0.qb)[last]
echo rail = $&rail
echo off = $&off
echo on = $&on
echo one_q = $&one_q
echo one_qb = $&one_qb
echo zero_q = $&zero_q
echo zero_qb = $&zero_qb
.endc
.end
