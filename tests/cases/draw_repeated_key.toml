[bitcell]
wp = 1.0
lp1 = 0.5
lp2 = 0.35
wn = 0.42
ln = 0.15
wf = 0.42
lf = 0.15
wp = 3.0
