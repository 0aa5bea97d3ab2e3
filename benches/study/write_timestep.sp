* second measure of t_write: 1 ps steps and interpolated crossings of the last entry into each band
@LIB@
.include bitcell_study.spice
.include bitline.inc
.temp @TEMP@
.param vdd=@VDD@ droop=0.1 cwire=@CWIRE@
.param @FIRST@

* the writes of write.sp
vvdd vdd 0 {vdd}
vvc1 vc1 0 {vdd-droop}
vvc0 vc0 0 {vdd}
vpd pd 0 {vdd}
vwl wl 0 pwl(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0)
vsel sel 0 pwl(0 0 0.3n 0 0.35n {vdd} 3.7n {vdd} 3.75n 0)
vz z 0 0
xone blb1 wl sel z vc1 vdd 0 bitcell_study
xload1 blb1 pd vdd 0 bitline
xzero blb0 wl z sel vc0 vdd 0 bitcell_study
xload0 blb0 pd vdd 0 bitline
.ic v(xone.q)=0 v(xone.qb)={vdd-droop} v(xzero.q)={vdd} v(xzero.qb)=0

.control
tran 1p 10.6n 0 1p
let half = v(vdd)[0] / 2
let high1 = 0.9 * v(vc1)[0]
let low1 = 0.1 * v(vc1)[0]
let high0 = 0.9 * v(vc0)[0]
let low0 = 0.1 * v(vc0)[0]
meas tran wlrise when v(wl)=$&half rise=1
meas tran q1 when v(xone.q)=$&high1 rise=last
meas tran qb1 when v(xone.qb)=$&low1 fall=last
meas tran q0 when v(xzero.q)=$&low0 fall=last
meas tran qb0 when v(xzero.qb)=$&high0 rise=last
let one = (q1 * (q1 gt qb1) + qb1 * (qb1 ge q1) - wlrise) * 1e9
let zero = (q0 * (q0 gt qb0) + qb0 * (qb0 ge q0) - wlrise) * 1e9
echo "wl_half_ns = $&wlrise"
echo "write1_ns = $&one"
echo "write0_ns = $&zero"
.endc
.end
