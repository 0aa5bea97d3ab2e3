[wldriver]
pmos_width = 3.765
pmos_length = 0.15
nmos_width = 1.5
nmos_length = 0.15
