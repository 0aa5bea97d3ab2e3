* second measure of the footer threshold: MN6 alone, its vth as printed at the bias of the hold
* bench and the threshold extrapolated from its linear region
@LIB@
.temp @TEMP@
.param wf=@WF@ lf=@LF@

* gate and bulk at 0, drain at the rail, as MN6 of the stored 1 with QB at 0
vd d 0 @RAIL@
vg g 0 0
xmn6 d g 0 0 sky130_fd_pr__nfet_01v8 w={wf} l={lf}
+ ad={wf*0.29} as={wf*0.29} pd={2*(wf+0.29)} ps={2*(wf+0.29)}

.control
op
let vth = @m.xmn6.msky130_fd_pr__nfet_01v8[vth]
echo "vth_v = $&vth"

* the tangent at the steepest point of the drain current with 50 mV on the drain, less half
* of that drain voltage
alter vd dc = 0.05
dc vg 0 @VDD@ 0.001
let id = -i(vd)
let gm = deriv(id)
let gmax = vecmax(gm)
let steepest = vecmax(v(g) * (gm ge gmax))
let idsteepest = vecmax(id * (gm ge gmax))
let extrapolated = steepest - idsteepest / gmax - 0.025
echo "extrapolated_v = $&extrapolated"
.endc
.end
