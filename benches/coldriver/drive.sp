* column driver at one corner: logic through every input state, WA and WAB edges on a 16-row column
@LIB@
.include coldriver.spice
.include bitcell.spice
.include predischarge.spice
.temp @TEMP@
.param vdd=@VDD@

* WA and WAB of 16 rows: the extracted bitcells at hold levels, stored 1 in even rows and
* stored 0 in odd rows, on metal 2 tracks of 4.3 ohm a row. The wiring that the extracted
* 16-row and 32-row columns hold beyond their bitcells is 6.5 fF (WA) and 6.4 fF (WAB)
* through the periphery and 0.32 fF a row beside WA. The periphery track is 29 ohm. The
* extracted pre-discharge cell at the foot adds the gates of its write-0 hold device to WAB.
.param rperiphery=29 rrow=4.3 cwa_periphery=6.5f cwab_periphery=6.4f cwa_row=0.32f
.subckt column16 wa wab vdd
rwa_periphery wa wa0 {rperiphery}
cwa_foot wa 0 {cwa_periphery/2}
cwa_top wa0 0 {cwa_periphery/2}
rwa_1 wa0 wa1 {rrow}
rwa_2 wa1 wa2 {rrow}
rwa_3 wa2 wa3 {rrow}
rwa_4 wa3 wa4 {rrow}
rwa_5 wa4 wa5 {rrow}
rwa_6 wa5 wa6 {rrow}
rwa_7 wa6 wa7 {rrow}
rwa_8 wa7 wa8 {rrow}
rwa_9 wa8 wa9 {rrow}
rwa_10 wa9 wa10 {rrow}
rwa_11 wa10 wa11 {rrow}
rwa_12 wa11 wa12 {rrow}
rwa_13 wa12 wa13 {rrow}
rwa_14 wa13 wa14 {rrow}
rwa_15 wa14 wa15 {rrow}
cwa_0 wa0 0 {cwa_row}
cwa_1 wa1 0 {cwa_row}
cwa_2 wa2 0 {cwa_row}
cwa_3 wa3 0 {cwa_row}
cwa_4 wa4 0 {cwa_row}
cwa_5 wa5 0 {cwa_row}
cwa_6 wa6 0 {cwa_row}
cwa_7 wa7 0 {cwa_row}
cwa_8 wa8 0 {cwa_row}
cwa_9 wa9 0 {cwa_row}
cwa_10 wa10 0 {cwa_row}
cwa_11 wa11 0 {cwa_row}
cwa_12 wa12 0 {cwa_row}
cwa_13 wa13 0 {cwa_row}
cwa_14 wa14 0 {cwa_row}
cwa_15 wa15 0 {cwa_row}
rwab_periphery wab wab0 {rperiphery}
cwab_foot wab 0 {cwab_periphery/2}
cwab_top wab0 0 {cwab_periphery/2}
xhold 0 wab 0 0 predischarge
rwab_1 wab0 wab1 {rrow}
rwab_2 wab1 wab2 {rrow}
rwab_3 wab2 wab3 {rrow}
rwab_4 wab3 wab4 {rrow}
rwab_5 wab4 wab5 {rrow}
rwab_6 wab5 wab6 {rrow}
rwab_7 wab6 wab7 {rrow}
rwab_8 wab7 wab8 {rrow}
rwab_9 wab8 wab9 {rrow}
rwab_10 wab9 wab10 {rrow}
rwab_11 wab10 wab11 {rrow}
rwab_12 wab11 wab12 {rrow}
rwab_13 wab12 wab13 {rrow}
rwab_14 wab13 wab14 {rrow}
rwab_15 wab14 wab15 {rrow}
xr0 0 0 wa0 wab0 vdd vdd 0 bitcell
xr1 0 0 wa1 wab1 vdd vdd 0 bitcell
xr2 0 0 wa2 wab2 vdd vdd 0 bitcell
xr3 0 0 wa3 wab3 vdd vdd 0 bitcell
xr4 0 0 wa4 wab4 vdd vdd 0 bitcell
xr5 0 0 wa5 wab5 vdd vdd 0 bitcell
xr6 0 0 wa6 wab6 vdd vdd 0 bitcell
xr7 0 0 wa7 wab7 vdd vdd 0 bitcell
xr8 0 0 wa8 wab8 vdd vdd 0 bitcell
xr9 0 0 wa9 wab9 vdd vdd 0 bitcell
xr10 0 0 wa10 wab10 vdd vdd 0 bitcell
xr11 0 0 wa11 wab11 vdd vdd 0 bitcell
xr12 0 0 wa12 wab12 vdd vdd 0 bitcell
xr13 0 0 wa13 wab13 vdd vdd 0 bitcell
xr14 0 0 wa14 wab14 vdd vdd 0 bitcell
xr15 0 0 wa15 wab15 vdd vdd 0 bitcell
.ic v(xr0.q)=@VDD@ v(xr0.qb)=0
.ic v(xr1.q)=0 v(xr1.qb)=@VDD@
.ic v(xr2.q)=@VDD@ v(xr2.qb)=0
.ic v(xr3.q)=0 v(xr3.qb)=@VDD@
.ic v(xr4.q)=@VDD@ v(xr4.qb)=0
.ic v(xr5.q)=0 v(xr5.qb)=@VDD@
.ic v(xr6.q)=@VDD@ v(xr6.qb)=0
.ic v(xr7.q)=0 v(xr7.qb)=@VDD@
.ic v(xr8.q)=@VDD@ v(xr8.qb)=0
.ic v(xr9.q)=0 v(xr9.qb)=@VDD@
.ic v(xr10.q)=@VDD@ v(xr10.qb)=0
.ic v(xr11.q)=0 v(xr11.qb)=@VDD@
.ic v(xr12.q)=@VDD@ v(xr12.qb)=0
.ic v(xr13.q)=0 v(xr13.qb)=@VDD@
.ic v(xr14.q)=@VDD@ v(xr14.qb)=0
.ic v(xr15.q)=0 v(xr15.qb)=@VDD@
.ends

vdd vdd 0 {vdd}

* 18 states of 10 ns: CS, WE, DIN and SO as in the state table of tests/test_coldriver.py.
* From 182 ns, four accesses of 2 ns each 5 ns in which WE or DIN changes with the rise of
* CS, as at the start of an array cycle: write 0 to read, read to write 0, write 0 to write 1
* and write 1 to write 0.
vcs cs 0 pwl(0n 0 20n 0 20.05n {vdd} 60n {vdd} 60.05n 0 100n 0 100.05n {vdd} 120n {vdd} 120.05n 0
+ 150n 0 150.05n {vdd} 170n {vdd} 170.05n 0 182n 0 182.05n {vdd} 184n {vdd} 184.05n 0
+ 187n 0 187.05n {vdd} 189n {vdd} 189.05n 0 192n 0 192.05n {vdd} 194n {vdd} 194.05n 0
+ 197n 0 197.05n {vdd} 199n {vdd} 199.05n 0)
vwe we 0 pwl(0n 0 80n 0 80.05n {vdd} 182n {vdd} 182.05n 0 187n 0 187.05n {vdd})
vdin din 0 pwl(0n 0 40n 0 40.05n {vdd} 130n {vdd} 130.05n 0 192n 0 192.05n {vdd} 197n {vdd} 197.05n 0)
vso so 0 pwl(0n 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0 50n 0 50.05n {vdd} 70n {vdd} 70.05n 0
+ 90n 0 90.05n {vdd} 110n {vdd} 110.05n 0 140n 0 140.05n {vdd} 160n {vdd} 160.05n 0)
vso_other so_other 0 pwl(0n {vdd} 10n {vdd} 10.05n 0 30n 0 30.05n {vdd} 50n {vdd} 50.05n 0 70n 0 70.05n {vdd}
+ 90n {vdd} 90.05n 0 110n 0 110.05n {vdd} 140n {vdd} 140.05n 0 160n 0 160.05n {vdd})

x1 cs we din so dout wa wab vdd 0 coldriver
xcolumn wa wab vdd column16

* The same bit of another word, deselected, shares DOUT. 100 kohm to VDD/2 holds a DOUT
* that nobody drives at VDD/2.
x2 0 we din so_other dout wa_other wab_other vdd 0 coldriver
cdout dout 0 5f
rkeep dout half 100k
vhalf half 0 {vdd/2}

* copies of the load, each stepped by a source for the charge it takes
xcopy_wa wa_copy wab_held vdd column16
xcopy_wab wa_held wab_copy vdd column16
vwa_copy wa_copy 0 pwl(0 0 1n 0 1.05n {vdd})
vwab_copy wab_copy 0 pwl(0 0 1n 0 1.05n {vdd})
vwa_held wa_held 0 0
vwab_held wab_held 0 0

* MN4 of the bitcell, for its threshold
xthreshold threshold_drain threshold_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=@MN4_WIDTH@ l=@MN4_LENGTH@
vthreshold_drain threshold_drain 0 0.05
vthreshold_gate threshold_gate 0 0.5

* one finger of each driver device, fully on, swept over the last 40 % of its output swing
xfinger_n finger_n vdd 0 0 sky130_fd_pr__nfet_01v8 w=@NMOS_WIDTH@ l=@LENGTH@
xfinger_p finger_p 0 vdd vdd sky130_fd_pr__pfet_01v8 w=@PMOS_WIDTH@ l=@LENGTH@
vfinger_n finger_n 0 {vdd}
vfinger_p finger_p 0 0

.control
  tran 10p 201n 0 @MAXSTEP@
  meas tran wa_rise trig v(cs) val=@HALF@ rise=1 targ v(xcolumn.wa15) val=@HIGH@ rise=1
  meas tran wa_fall trig v(cs) val=@HALF@ fall=1 targ v(xcolumn.wa15) val=@LOW@ fall=1
  meas tran wab_rise trig v(cs) val=@HALF@ rise=3 targ v(xcolumn.wab15) val=@HIGH@ rise=1
  meas tran wab_fall trig v(cs) val=@HALF@ fall=3 targ v(xcolumn.wab15) val=@LOW@ fall=1
  meas tran wa_rise_edge trig v(xcolumn.wa15) val=@LOW@ rise=1 targ v(xcolumn.wa15) val=@HIGH@ rise=1
  meas tran wa_fall_edge trig v(xcolumn.wa15) val=@HIGH@ fall=1 targ v(xcolumn.wa15) val=@LOW@ fall=1
  meas tran wab_rise_edge trig v(xcolumn.wab15) val=@LOW@ rise=1 targ v(xcolumn.wab15) val=@HIGH@ rise=1
  meas tran wab_fall_edge trig v(xcolumn.wab15) val=@HIGH@ fall=1 targ v(xcolumn.wab15) val=@LOW@ fall=1
  meas tran wa_rise_tail trig v(xcolumn.wa15) val=@HALF@ rise=1 targ v(xcolumn.wa15) val=@HIGH@ rise=1
  meas tran wa_fall_tail trig v(xcolumn.wa15) val=@HALF@ fall=1 targ v(xcolumn.wa15) val=@LOW@ fall=1
  meas tran wab_rise_tail trig v(xcolumn.wab15) val=@HALF@ rise=1 targ v(xcolumn.wab15) val=@HIGH@ rise=1
  meas tran wab_fall_tail trig v(xcolumn.wab15) val=@HALF@ fall=1 targ v(xcolumn.wab15) val=@LOW@ fall=1
  meas tran wa_charge integ i(vwa_copy) from=0 to=10n
  meas tran wab_charge integ i(vwab_copy) from=0 to=10n
  let wa_load = -wa_charge / @VDD@
  let wab_load = -wab_charge / @VDD@
  let lower = (v(wa) + v(wab) - abs(v(wa) - v(wab))) / 2
  meas tran overlap max lower from=181n to=201n
  let stored0 = (v(xcolumn.xr0.q) - v(xcolumn.xr0.qb))
  meas tran held0 find stored0 at=200.9n
  let stored1 = -(v(xcolumn.xr1.q) - v(xcolumn.xr1.qb))
  meas tran held1 find stored1 at=200.9n
  let stored2 = (v(xcolumn.xr2.q) - v(xcolumn.xr2.qb))
  meas tran held2 find stored2 at=200.9n
  let stored3 = -(v(xcolumn.xr3.q) - v(xcolumn.xr3.qb))
  meas tran held3 find stored3 at=200.9n
  let stored4 = (v(xcolumn.xr4.q) - v(xcolumn.xr4.qb))
  meas tran held4 find stored4 at=200.9n
  let stored5 = -(v(xcolumn.xr5.q) - v(xcolumn.xr5.qb))
  meas tran held5 find stored5 at=200.9n
  let stored6 = (v(xcolumn.xr6.q) - v(xcolumn.xr6.qb))
  meas tran held6 find stored6 at=200.9n
  let stored7 = -(v(xcolumn.xr7.q) - v(xcolumn.xr7.qb))
  meas tran held7 find stored7 at=200.9n
  let stored8 = (v(xcolumn.xr8.q) - v(xcolumn.xr8.qb))
  meas tran held8 find stored8 at=200.9n
  let stored9 = -(v(xcolumn.xr9.q) - v(xcolumn.xr9.qb))
  meas tran held9 find stored9 at=200.9n
  let stored10 = (v(xcolumn.xr10.q) - v(xcolumn.xr10.qb))
  meas tran held10 find stored10 at=200.9n
  let stored11 = -(v(xcolumn.xr11.q) - v(xcolumn.xr11.qb))
  meas tran held11 find stored11 at=200.9n
  let stored12 = (v(xcolumn.xr12.q) - v(xcolumn.xr12.qb))
  meas tran held12 find stored12 at=200.9n
  let stored13 = -(v(xcolumn.xr13.q) - v(xcolumn.xr13.qb))
  meas tran held13 find stored13 at=200.9n
  let stored14 = (v(xcolumn.xr14.q) - v(xcolumn.xr14.qb))
  meas tran held14 find stored14 at=200.9n
  let stored15 = -(v(xcolumn.xr15.q) - v(xcolumn.xr15.qb))
  meas tran held15 find stored15 at=200.9n
  echo wa_rise = $&wa_rise
  echo wa_fall = $&wa_fall
  echo wab_rise = $&wab_rise
  echo wab_fall = $&wab_fall
  echo wa_rise_edge = $&wa_rise_edge
  echo wa_fall_edge = $&wa_fall_edge
  echo wab_rise_edge = $&wab_rise_edge
  echo wab_fall_edge = $&wab_fall_edge
  echo wa_rise_tail = $&wa_rise_tail
  echo wa_fall_tail = $&wa_fall_tail
  echo wab_rise_tail = $&wab_rise_tail
  echo wab_fall_tail = $&wab_fall_tail
  echo wa_load = $&wa_load
  echo wab_load = $&wab_load
  echo overlap = $&overlap
  echo held0 = $&held0
  echo held1 = $&held1
  echo held2 = $&held2
  echo held3 = $&held3
  echo held4 = $&held4
  echo held5 = $&held5
  echo held6 = $&held6
  echo held7 = $&held7
  echo held8 = $&held8
  echo held9 = $&held9
  echo held10 = $&held10
  echo held11 = $&held11
  echo held12 = $&held12
  echo held13 = $&held13
  echo held14 = $&held14
  echo held15 = $&held15
  linearize v(cs) v(we) v(din) v(so) v(xcolumn.wa15) v(xcolumn.wab15) v(dout)
  wrdata levels.txt v(cs) v(we) v(din) v(so) v(xcolumn.wa15) v(xcolumn.wab15) v(dout)
  op
  let threshold = @m.xthreshold.msky130_fd_pr__nfet_01v8_lvt[vth]
  echo threshold = $&threshold
  dc vfinger_n @LOW@ @HALF@ @STEP@
  let nmos_resistance = mean(v(finger_n) / (-i(vfinger_n)))
  echo nmos_resistance = $&nmos_resistance
  dc vfinger_p @HALF@ @HIGH@ @STEP@
  let pmos_resistance = mean((@VDD@ - v(finger_p)) / i(vfinger_p))
  echo pmos_resistance = $&pmos_resistance
.endc
.end
