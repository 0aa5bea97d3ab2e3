[wldriver]
pmos_width = 3.0
pmos_length = 0.15
nmos_width = 2.3
nmos_length = 0.15
