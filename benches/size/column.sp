* rail droop of a netlisted column while its far row is read or written once
@LIB@
.param vdd=@VDD@
.csparam vdd={vdd}
.include timing.inc
.include operation.inc
.include access.inc
.include column.spice

* the column starts idle with the pattern and the far row's state of column.inc
vdda vdda 0 {vdd}
vwloff wloff 0 0
.include column.inc

.control
let check0 = tlead / 2
let check1 = tcycle - tedge
foreach celsius @TEMPS@
  option temp = $celsius
  tran 10p $&tcycle
  meas tran low min v(@FAR@) from=$&tlead to=$&wlend
  let droop = vdd - low
  echo droop $celsius $&droop
  foreach check 0 1
    let at = check{$check}
    foreach row @ROWS@
      meas tran q find v(xcol.xr{$row}c0.q) at=$&at
      meas tran qb find v(xcol.xr{$row}c0.qb) at=$&at
      echo cell $celsius $check $row $&q $&qb
    end
  end
end
.endc
.end
