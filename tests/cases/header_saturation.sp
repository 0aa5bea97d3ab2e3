* one header finger in saturation at Vsd = Vsg = VDD, for the hand estimate of its linear current
@LIB@
.param vdd=@VDD@ finger=@FINGER_WIDTH@
.temp @TEMP@
xmh hd 0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w={finger} l=@LENGTH@
vdda vdda 0 {vdd}
vhd hd 0 0
.control
op
let saturated = i(vhd) / @FINGER_WIDTH@
let threshold = abs(@m.xmh.msky130_fd_pr__pfet_01v8_hvt[vth])
echo saturated = $&saturated
echo threshold = $&threshold
.endc
.end
