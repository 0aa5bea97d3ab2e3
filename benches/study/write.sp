* write 1 and write 0 from the opposite state, BLB held at 0
* write 1 runs at VC = VDD - 100 mV, where MP1 is weakest, and write 0 at VC = VDD,
* where MP1 fights hardest, since the header's droop helps write 0
@LIB@
.include bitcell_study.spice
.include bitline.inc
.temp @TEMP@
.param vdd=@VDD@ droop=0.1 cwire=@CWIRE@
.param @FIRST@

* WL crosses VDD/2 at 0.525 ns and is 3 ns wide; the window ends 10 ns later
vvdd vdd 0 {vdd}
vvc1 vc1 0 {vdd-droop}
vvc0 vc0 0 {vdd}
vpd pd 0 {vdd}
vwl wl 0 pwl(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0)
vsel sel 0 pwl(0 0 0.3n 0 0.35n {vdd} 3.7n {vdd} 3.75n 0)
vz z 0 0

* write 1 steers through MN4 (WA), write 0 through MN3 (WAB)
xone blb1 wl sel z vc1 vdd 0 bitcell_study
xload1 blb1 pd vdd 0 bitline
xzero blb0 wl z sel vc0 vdd 0 bitcell_study
xload0 blb0 pd vdd 0 bitline
* The start states are forced by .ic, so a write starts from its state even where
* that state would not hold at DC; the hold bench judges that.
.ic v(xone.q)=0 v(xone.qb)={vdd-droop} v(xzero.q)={vdd} v(xzero.qb)=0

.control
@SIZES@
let i = 0
while i < count
@ALTER@
  reset
  tran 2p 10.6n 0 5p
  let rail1 = v(vc1)[0]
  let rail0 = v(vc0)[0]
  let open = time le 10.525n
  let late1 = time * open * ((v(xone.q) lt 0.9 * rail1) | (v(xone.qb) gt 0.1 * rail1))
  let late0 = time * open * ((v(xzero.q) gt 0.1 * rail0) | (v(xzero.qb) lt 0.9 * rail0))
  let last1 = vecmax(late1)
  let last0 = vecmax(late0)
  meas tran qstart1 find v(xone.q) at=0.5n
  meas tran qbstart1 find v(xone.qb) at=0.5n
  meas tran qend1 find v(xone.q) at=10.525n
  meas tran qbend1 find v(xone.qb) at=10.525n
  meas tran qstart0 find v(xzero.q) at=0.5n
  meas tran qbstart0 find v(xzero.qb) at=0.5n
  meas tran qend0 find v(xzero.q) at=10.525n
  meas tran qbend0 find v(xzero.qb) at=10.525n
  echo "write @FIELDS@ value=1 rail=$&rail1 last=$&last1 qstart=$&qstart1 qbstart=$&qbstart1 qend=$&qend1 qbend=$&qbend1"
  echo "write @FIELDS@ value=0 rail=$&rail0 last=$&last0 qstart=$&qstart0 qbstart=$&qbstart0 qend=$&qend0 qbend=$&qbend0"
  let i = i + 1
end
.endc
.end
