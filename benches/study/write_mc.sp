* write 1 and write 0 of independently mismatched cells, each on its own 32-row bitline
* write 1 runs at VC = VDD - 100 mV and write 0 at VC = VDD, as in write.sp
@LIB@
.include bitcell_study.spice
.include bitline.inc
.temp @TEMP@
.option seed=@SEED@
.param vdd=@VDD@ droop=0.1 cwire=@CWIRE@
.param @FIRST@

vvdd vdd 0 {vdd}
vvc1 vc1 0 {vdd-droop}
vvc0 vc0 0 {vdd}
vpd pd 0 {vdd}
vwl wl 0 pwl(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0)
vsel sel 0 pwl(0 0 0.3n 0 0.35n {vdd} 3.7n {vdd} 3.75n 0)
vz z 0 0
@CELLS@

.control
tran 2p 10.6n 0 5p
let rail1 = v(vc1)[0]
let rail0 = v(vc0)[0]
let open = time le 10.525n
@PRINT@
.endc
.end
