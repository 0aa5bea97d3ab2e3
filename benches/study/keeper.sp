* idle rail, retention and leakage of a 32-cell column against the keeper length
.lib "@LIB@" @SECTION@
.include bitcell.inc
.temp @TEMP@
.option gmin=1e-18 abstol=1e-18
.param vdd=@VDD@

* header pair with the header held off
.subckt pair vc csb vdda lk=1.0
@HEADER@
xmk vc vc vdda vdda sky130_fd_pr__pfet_01v8_hvt w=@KEEPER_WIDTH@ l={lk}
.ends

* VC is forced and swept down from VDD, so each cell keeps its state from the
* step before; the idle rail is where the pair's current meets the column's
vvc vc 0 {vdd}
vcol vc vcc 0
vdda_col vdda_col 0 {vdd}
vdda_pair vdda_pair 0 {vdd}
@CELLS@
@PAIRS@

.control
dc vvc @VDD@ @STOP@ -@STEP@
wrdata sweep.txt @VECTORS@
.endc
.end
