* idle current of one extracted bitcell and the current per micrometre of one header finger
@LIB@
.include bitcell.spice
.param vdd=@VDD@ stored=@STORED@
.option gmin=1e-18 abstol=1e-18

* idle cell in hold on a full-VDD rail
vdda vdda 0 {vdd}
vvc vc 0 {vdd}
xidle 0 0 0 0 vc vdda 0 bitcell

* X is set too; without it the solver can settle on the unstable middle of the latch at -40 C
.nodeset v(xidle.q)={stored * vdd} v(xidle.qb)={(1 - stored) * vdd} v(xidle.x)=0

* one header finger at 80 mV source to drain
.param finger=@FINGER_WIDTH@
.csparam finger={finger}
xmh hd 0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w={finger} l=@LENGTH@
vhd hd 0 {vdd - 0.08}

.control
foreach celsius @TEMPS@
  option temp = $celsius
  op
  let idle = -i(vvc)
  let q = v(xidle.q)
  let qb = v(xidle.qb)
  let header = i(vhd) / finger
  echo idle $celsius $&idle $&q $&qb
  echo header $celsius $&header
end
.endc
.end
