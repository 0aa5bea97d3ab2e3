* DC current of a column in hold whose every cell stores the same state, at full VDD
@LIB@
.include column.spice
.param vdd=@VDD@
.temp @TEMP@
.option gmin=1e-18 abstol=1e-18
vdda vdda 0 {vdd}
voff off 0 0
vpd pd 0 {vdd}
vcsb csb 0 0
.include column.inc
.control
op
let column = i(v.xcol.xheader0.vsense)
echo column = $&column
.endc
.end
