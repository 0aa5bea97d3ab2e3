* static hold of both states at VC = VDD and at the idle rail, loop opened at the low node
@LIB@
.include bitcell_study.spice
.temp @TEMP@
.option gmin=1e-18 abstol=1e-18 itl1=5000 itl2=5000 gminsteps=0 srcsteps=0
.param vdd=@VDD@ @FIRST@

* WL, WA, WAB and BLB at 0, VDDA at VDD
vvdd vdd 0 {vdd}
vvc vc 0 {vdd}
vz z 0 0

* The low node of each state is swept by a source while the rest of the cell settles,
* and the state is held where the current that the cell drives into that node first
* falls to zero. A nodeset operating point is no substitute. At the cold corners Newton
* stalls there, or stops where the node current is below abstol without crossing zero.
xone z z z z vc vdd 0 bitcell_study
vqb xone.qb 0 0
xzero z z z z vc vdd 0 bitcell_study
vq xzero.q 0 0

.control
@SIZES@
let i = 0
while i < count
  let wpv = wps[i]
  let lp1v = lp1s[i]
  let lp2v = lp2s[i]
  let lswv = lsws[i]
  let wfv = wfs[i]
  let lfv = lfs[i]
  alterparam wp = $&wpv
  alterparam lp1 = $&lp1v
  alterparam lp2 = $&lp2v
  alterparam lsw = $&lswv
  alterparam wf = $&wfv
  alterparam lf = $&lfv
  reset
  foreach rail @VDD@ 1.25
    alter vvc dc = $rail

    * stored 1
    * QB is swept in 50 mV pieces until the cell current into QB falls to zero with Q
    * within 10 % of its rail, or until Q leaves that band or QB reaches the footer
    * threshold. Past that lies the flip, where Q is a leakage node too and Newton stalls.
    * abstol is 3e-18 here, because at 1e-18 A, the resolution of the branch current,
    * Newton often fails and ngspice falls back to a transient operating point.
    option abstol=3e-18
    alter vqb dc = 0
    alter vq dc = 0
    op
    let vth = @m.xone.xmn6.msky130_fd_pr__nfet_01v8[vth]
    set vth = $&vth
    set searching = 1
    set found = 0
    set lo = 0
    while $searching
      let top = $lo + 0.05
      set hi = $&top
      dc vqb $lo $hi 0.002
      let low = v(xone.qb)
      let high = v(xone.q)
      let hit = (i(vqb) le 0) * (high ge 0.9 * $rail)
      let first = vecmin(low + 10 * (1 - hit))
      let qmin = vecmin(high)
      set qbat = $hi
      set qat = $&qmin
      if first lt 5
        let qfirst = vecmax(high * (low ge first - 0.001) * (low le first + 0.001))
        set found = 1
        set qbat = $&first
        set qat = $&qfirst
        set searching = 0
      end
      if (qmin lt 0.9 * $rail) | ($hi ge $vth)
        set searching = 0
      end
      set lo = $hi
    end
    echo "hold wp=$&wpv lp1=$&lp1v lp2=$&lp2v lsw=$&lswv wf=$&wfv lf=$&lfv rail=$rail state=1 held=$found q=$qat qb=$qbat vth=$vth"

    * stored 0
    * Q is swept over the lowest tenth of the rail only, where the footer holds it, so
    * abstol can be relaxed to let X converge.
    option abstol=1e-15
    alter vqb dc = 0
    let top = 0.1 * $rail
    dc vq 0 $&top 0.002
    let low = v(xzero.q)
    let held = i(vq) le 0
    let q = vecmin(low + 10 * (1 - held))
    let found = q lt 5
    let qat = q * found + low[length(low) - 1] * (1 - found)
    let qb = vecmax(v(xzero.qb) * (low ge qat - 0.001) * (low le qat + 0.001))
    echo "hold wp=$&wpv lp1=$&lp1v lp2=$&lp2v lsw=$&lswv wf=$&wfv lf=$&lfv rail=$rail state=0 held=$&found q=$&qat qb=$&qb vth=$vth"
  end
  let i = i + 1
end
.endc
.end
