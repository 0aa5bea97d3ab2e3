* header and pre-discharge currents per micrometre at ss_1v62
@LIB@

.param vdd=1.62 hw=@HEADER_WIDTH@ pw=@PREDISCHARGE_WIDTH@
.csparam hw={hw}
.csparam pw={pw}

* header finger at 80 mV source to drain
xmh hd hg hs hs sky130_fd_pr__pfet_01v8_hvt w={hw} l=@HEADER_LENGTH@
vhs hs 0 {vdd}
vhg hg 0 0
vhd hd 0 {vdd - @HEADER_DROP@}

* pre-discharge finger, linear at 50 mV and saturated at the read level
xmpl pld pg 0 0 sky130_fd_pr__nfet_01v8 w={pw} l=@PREDISCHARGE_LENGTH@
xmps psd pg 0 0 sky130_fd_pr__nfet_01v8 w={pw} l=@PREDISCHARGE_LENGTH@
vpg pg 0 {vdd}
vpl pld 0 0.05
vps psd 0 1.5

.control
  option temp=-40
  op
  let header = i(vhd) / hw * 1e6
  let linear = -i(vpl) / pw * 1e6
  let saturated = -i(vps) / pw * 1e6
  echo header_ua_per_um_m40 = $&header
  echo predischarge_linear_ua_per_um_m40 = $&linear
  echo predischarge_saturated_ua_per_um_m40 = $&saturated

  option temp=85
  op
  let header = i(vhd) / hw * 1e6
  let linear = -i(vpl) / pw * 1e6
  let saturated = -i(vps) / pw * 1e6
  echo header_ua_per_um_85 = $&header
  echo predischarge_linear_ua_per_um_85 = $&linear
  echo predischarge_saturated_ua_per_um_85 = $&saturated
.endc
.end
