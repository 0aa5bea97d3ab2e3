[bitcell]
wp = 1.0
lp1 = 0.5
lp2 = 0.35
wn3 = 0.42
ln3 = 0.15
wn4 = 0.42
ln4 = 0.15
wn5 = 0.42
ln5 = 0.15
wf = 0.42
lf = 0.15
wp = 3.0
