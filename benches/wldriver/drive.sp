* word-line driver: WL rise and fall on a row of bitcells, and the on-resistance of each device
@LIB@
.include timing.inc
.include wldriver.spice
.include bitcell.spice
.temp @TEMP@

* the row: WLIN_B falls at 1 ns and rises at 4 ns, the cells hold with BLB, WA and WAB at 0
vddb vddb 0 @VDD@
vdda vdda 0 @VDD@
vin wlin_b 0 pwl(0 @VDD@ 1n @VDD@ {1n+tedge} 0 4n 0 {4n+tedge} @VDD@)
@DRIVER@
@LOAD@

* two more drivers with WL held at VDD/2, one with its input low and one with it high
vpull vddp 0 @VDD@
vhigh vddq 0 @VDD@
vpmos wlp 0 @HALF@
vnmos wln 0 @HALF@
@PULL@
@PUSH@

.control
  op
  let r_pmos = @HALF@ / abs(i(vpull))
  let r_nmos = @HALF@ / abs(i(vnmos))
  echo r_pmos = $&r_pmos
  echo r_nmos = $&r_nmos
  tran 5p 7n
  meas tran t_rise trig v(wlin_b) val=@HALF@ fall=1 targ v(wl) val=@RISE_LEVEL@ rise=1
  meas tran t_fall trig v(wlin_b) val=@HALF@ rise=1 targ v(wl) val=@FALL_LEVEL@ fall=1
  meas tran charge integ i(vddb) from=0.9n to=3.9n
  meas tran wl_high find v(wl) at=3.9n
  meas tran wl_low find v(wl) at=6.9n
  let c_load = -charge / @VDD@
  echo t_rise = $&t_rise
  echo t_fall = $&t_fall
  echo c_load = $&c_load
  echo wl_high = $&wl_high
  echo wl_low = $&wl_low
.endc
.end
