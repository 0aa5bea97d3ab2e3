* idle rail and leakage reduction of a 32-cell column at tt_1v80_85
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include bitcell.inc
.temp 85
.option gmin=1e-18 abstol=1e-18

.param vdd=1.8 high=1.25
.param hw=2.0 lk=1.0 wk=0.42

* header pair, hvt and standard keeper
.subckt pair_hvt csb vc vdda
xmh1 vc csb vdda vdda sky130_fd_pr__pfet_01v8_hvt w={hw} l=0.15
xmh2 vc csb vdda vdda sky130_fd_pr__pfet_01v8_hvt w={hw} l=0.15
xmh3 vc csb vdda vdda sky130_fd_pr__pfet_01v8_hvt w={hw} l=0.15
xmk vc vc vdda vdda sky130_fd_pr__pfet_01v8_hvt w={wk} l={lk}
.ends

.subckt pair_std csb vc vdda
xmh1 vc csb vdda vdda sky130_fd_pr__pfet_01v8_hvt w={hw} l=0.15
xmh2 vc csb vdda vdda sky130_fd_pr__pfet_01v8_hvt w={hw} l=0.15
xmh3 vc csb vdda vdda sky130_fd_pr__pfet_01v8_hvt w={hw} l=0.15
xmk vc vc vdda vdda sky130_fd_pr__pfet_01v8 w={wk} l={lk}
.ends

* checkerboard, even rows store 1
.subckt column vc vdda blb wl wa wab vss
xr0 blb wl wa wab vc vdda vss bitcell
xr1 blb wl wa wab vc vdda vss bitcell
xr2 blb wl wa wab vc vdda vss bitcell
xr3 blb wl wa wab vc vdda vss bitcell
xr4 blb wl wa wab vc vdda vss bitcell
xr5 blb wl wa wab vc vdda vss bitcell
xr6 blb wl wa wab vc vdda vss bitcell
xr7 blb wl wa wab vc vdda vss bitcell
xr8 blb wl wa wab vc vdda vss bitcell
xr9 blb wl wa wab vc vdda vss bitcell
xr10 blb wl wa wab vc vdda vss bitcell
xr11 blb wl wa wab vc vdda vss bitcell
xr12 blb wl wa wab vc vdda vss bitcell
xr13 blb wl wa wab vc vdda vss bitcell
xr14 blb wl wa wab vc vdda vss bitcell
xr15 blb wl wa wab vc vdda vss bitcell
xr16 blb wl wa wab vc vdda vss bitcell
xr17 blb wl wa wab vc vdda vss bitcell
xr18 blb wl wa wab vc vdda vss bitcell
xr19 blb wl wa wab vc vdda vss bitcell
xr20 blb wl wa wab vc vdda vss bitcell
xr21 blb wl wa wab vc vdda vss bitcell
xr22 blb wl wa wab vc vdda vss bitcell
xr23 blb wl wa wab vc vdda vss bitcell
xr24 blb wl wa wab vc vdda vss bitcell
xr25 blb wl wa wab vc vdda vss bitcell
xr26 blb wl wa wab vc vdda vss bitcell
xr27 blb wl wa wab vc vdda vss bitcell
xr28 blb wl wa wab vc vdda vss bitcell
xr29 blb wl wa wab vc vdda vss bitcell
xr30 blb wl wa wab vc vdda vss bitcell
xr31 blb wl wa wab vc vdda vss bitcell
.nodeset v(xr0.q)={high} v(xr0.qb)=0
.nodeset v(xr1.q)=0 v(xr1.qb)={high}
.nodeset v(xr2.q)={high} v(xr2.qb)=0
.nodeset v(xr3.q)=0 v(xr3.qb)={high}
.nodeset v(xr4.q)={high} v(xr4.qb)=0
.nodeset v(xr5.q)=0 v(xr5.qb)={high}
.nodeset v(xr6.q)={high} v(xr6.qb)=0
.nodeset v(xr7.q)=0 v(xr7.qb)={high}
.nodeset v(xr8.q)={high} v(xr8.qb)=0
.nodeset v(xr9.q)=0 v(xr9.qb)={high}
.nodeset v(xr10.q)={high} v(xr10.qb)=0
.nodeset v(xr11.q)=0 v(xr11.qb)={high}
.nodeset v(xr12.q)={high} v(xr12.qb)=0
.nodeset v(xr13.q)=0 v(xr13.qb)={high}
.nodeset v(xr14.q)={high} v(xr14.qb)=0
.nodeset v(xr15.q)=0 v(xr15.qb)={high}
.nodeset v(xr16.q)={high} v(xr16.qb)=0
.nodeset v(xr17.q)=0 v(xr17.qb)={high}
.nodeset v(xr18.q)={high} v(xr18.qb)=0
.nodeset v(xr19.q)=0 v(xr19.qb)={high}
.nodeset v(xr20.q)={high} v(xr20.qb)=0
.nodeset v(xr21.q)=0 v(xr21.qb)={high}
.nodeset v(xr22.q)={high} v(xr22.qb)=0
.nodeset v(xr23.q)=0 v(xr23.qb)={high}
.nodeset v(xr24.q)={high} v(xr24.qb)=0
.nodeset v(xr25.q)=0 v(xr25.qb)={high}
.nodeset v(xr26.q)={high} v(xr26.qb)=0
.nodeset v(xr27.q)=0 v(xr27.qb)={high}
.nodeset v(xr28.q)={high} v(xr28.qb)=0
.nodeset v(xr29.q)=0 v(xr29.qb)={high}
.nodeset v(xr30.q)={high} v(xr30.qb)=0
.nodeset v(xr31.q)=0 v(xr31.qb)={high}
.ends

* one column for each keeper type and header state
vwl wl 0 0
vwa wa 0 0
vwab wab 0 0
vblb blb 0 0
von csb_on 0 0
voff csb_off 0 {vdd}

vhvt_on vdda_hvt_on 0 {vdd}
xphvt_on csb_on vc_hvt_on vdda_hvt_on pair_hvt
xhvt_on vc_hvt_on vdda_hvt_on blb wl wa wab 0 column

vhvt_off vdda_hvt_off 0 {vdd}
xphvt_off csb_off vc_hvt_off vdda_hvt_off pair_hvt
xhvt_off vc_hvt_off vdda_hvt_off blb wl wa wab 0 column

vstd_on vdda_std_on 0 {vdd}
xpstd_on csb_on vc_std_on vdda_std_on pair_std
xstd_on vc_std_on vdda_std_on blb wl wa wab 0 column

vstd_off vdda_std_off 0 {vdd}
xpstd_off csb_off vc_std_off vdda_std_off pair_std
xstd_off vc_std_off vdda_std_off blb wl wa wab 0 column

.control
foreach length 0.15 0.5 1.0 1.5 2.0 3.0 4.0
  alterparam lk = $length
  reset
  op
  foreach column hvt_on hvt_off std_on std_off
    let rail = v(vc_$column)
    let current = -i(v$column)
    echo rail $column $length $&rail $&current
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      set q = x{$column}.xr{$row}.q
      set qb = x{$column}.xr{$row}.qb
      let q = v($q)
      let qb = v($qb)
      echo cell $column $length $row $&q $&qb
    end
  end
end
.endc
.end
