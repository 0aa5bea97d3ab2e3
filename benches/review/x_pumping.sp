* idle stored 1 in a column that alternates write 0 and read of other rows
@LIB@
.include bitcell.inc
.temp 27
.option gmin=1e-18 abstol=1e-18

.param vdd=1.8

* one idle cell of the accessed column, WL low, BLB pre-discharged
vvc vc 0 {vdd}
vvdda vdda 0 {vdd}
vblb blb 0 0
vwab wab 0 pulse(0 {vdd} 0.5n 50p 50p 3n 20n)
vwa wa 0 pulse(0 {vdd} 10.5n 50p 50p 5n 20n)

* clear pulse on every word line after each write 0, only in the second run
vwl wl 0 pulse(0 {clear} 4n 50p 50p 1n 20n)
.param clear=0

xcell blb wl wa wab vc vdda 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0 v(xcell.x)=0

.control
foreach clear 0 1.8
  alterparam clear = $clear
  reset
  tran 20p 200n
  meas tran qb_start find v(xcell.qb) at=0.2n
  meas tran qb_pair1 find v(xcell.qb) at=19.5n
  meas tran qb_pair5 find v(xcell.qb) at=99.5n
  meas tran qb_pair10 find v(xcell.qb) at=199.5n
  meas tran q_pair10 find v(xcell.q) at=199.5n
  echo "pumping $clear $&qb_start $&qb_pair1 $&qb_pair5 $&qb_pair10 $&q_pair10"
end
.endc
.end
