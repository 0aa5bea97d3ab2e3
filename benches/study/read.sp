* read of a stored 0 onto a 32-row bitline, with WL at VDD and boosted
@LIB@
.include bitcell_study.spice
.include bitline.inc
.temp @TEMP@
.param vdd=@VDD@ boost=0.19 cwire=@CWIRE@
.param @FIRST@

* PD falls before WL rises, WL is 5 ns wide at its half level
vvdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vwa wa 0 pwl(0 0 0.3n 0 0.35n {vdd} 5.7n {vdd} 5.75n 0)
vwab wab 0 0
vwl wl 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0)
vwlb wlb 0 pwl(0 0 0.5n 0 0.55n {vdd+boost} 5.5n {vdd+boost} 5.55n 0)

* one column with WL at VDD, one with the boosted WL, VC = VDD
xcell blb wl wa wab vdd vdd 0 bitcell_study
xload blb pd vdd 0 bitline
xcellb blbb wlb wa wab vdd vdd 0 bitcell_study
xloadb blbb pd vdd 0 bitline
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd} v(xcellb.q)=0 v(xcellb.qb)={vdd}

.control
@SIZES@
let i = 0
while i < count
@ALTER@
  reset
  tran 2p 12n 0 10p
  meas tran qpeak max v(xcell.q) from=0.5n to=12n
  meas tran qbmin min v(xcell.qb) from=0.5n to=6n
  meas tran qend find v(xcell.q) at=12n
  meas tran blbfall find v(blb) at=5.525n
  meas tran qpeakb max v(xcellb.q) from=0.5n to=12n
  meas tran qbminb min v(xcellb.qb) from=0.5n to=6n
  meas tran qendb find v(xcellb.q) at=12n
  meas tran blbfallb find v(blbb) at=5.525n
  echo "read @FIELDS@ boost=0 qpeak=$&qpeak qbmin=$&qbmin qend=$&qend blb=$&blbfall"
  echo "read @FIELDS@ boost=1 qpeak=$&qpeakb qbmin=$&qbminb qend=$&qendb blb=$&blbfallb"
  let i = i + 1
end
.endc
.end
