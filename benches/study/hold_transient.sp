* stored 1 from .ic, followed by a long transient, to compare with the hold sweep
@LIB@
.include bitcell_study.spice
.temp @TEMP@
.option gmin=1e-18 abstol=1e-18
.param vdd=@VDD@ rail=@RAIL@
.param wp=@WP@ lp1=@LP1@ lp2=@LP2@ lsw=@LSW@ wf=@WF@ lf=@LF@

vvdd vdd 0 {vdd}
vvc vc 0 {rail}
vz z 0 0
xone z z z z vc vdd 0 bitcell_study
.ic v(xone.q)={rail} v(xone.qb)=0

.control
tran 1m 100 0 1
meas tran qb10 find v(xone.qb) at=10
meas tran qb100 find v(xone.qb) at=100
meas tran q100 find v(xone.q) at=100
echo "qb_10s = $&qb10"
echo "qb_100s = $&qb100"
echo "q_100s = $&q100"
.endc
.end
