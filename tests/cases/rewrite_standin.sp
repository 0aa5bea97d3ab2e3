* stand-in for the rewrite bench: ideal waveforms of one accessed cell and one other cell
.include @TIMING@
.param vdd=1.8 supply={vdd}
.csparam supply={vdd}

* the cycles of the column bench: write 1, read, write 0, write 1, write 0, read
vvc vc 0 {vdd}
vwl wl 0 pwl(@WL@)
vq q 0 pwl(@Q@)
vqb qb 0 pwl(@QB@)
vdout dout 0 pwl(@DOUT@)
voq oq 0 pwl(@OTHER@)
voqb oqb 0 0

.control
tran 5p 60n 0 10p
@MEASURES@
.endc
.end
