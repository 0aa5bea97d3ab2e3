* idle current of one extracted bitcell and the current per micrometre of one header finger
@LIB@
.include bitcell.spice
.param vdd=@VDD@ stored=@STORED@
.option gmin=1e-18 abstol=1e-18 method=gear

* idle cell in hold on a full-VDD rail
vdda vdda 0 {vdd}
vvc vc 0 {vdd}
xidle 0 0 0 0 vc vdda 0 bitcell

* The state is taken at the end of a long transient from the stored levels, not
* from an operating point: at the cold corners the leakage that holds the low node
* is below what Newton resolves, and the operating point lands on a wrong state.
.ic v(xidle.q)={stored * vdd} v(xidle.qb)={(1 - stored) * vdd} v(xidle.x)=0

* one header finger at its sizing drop, source to drain
.param finger=@FINGER_WIDTH@
.csparam finger={finger}
xmh hd 0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w={finger} l=@LENGTH@
vhd hd 0 {vdd - @HEADER_DROP@}

.control
foreach celsius @TEMPS@
  option temp = $celsius
  tran 10n @HOLD_SECONDS@ 0 @MAX_STEP@
  let last = length(time) - 1
  let idle = -i(vvc)[last]
  let q = v(xidle.q)[last]
  let qb = v(xidle.qb)[last]
  let header = i(vhd)[last] / finger
  echo idle $celsius $&idle $&q $&qb
  echo header $celsius $&header
end
.endc
.end
