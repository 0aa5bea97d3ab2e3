[wldriver]
pmos_width = 2.5
pmos_length = 0.18
nmos_width = 1.2
nmos_length = 0.15
