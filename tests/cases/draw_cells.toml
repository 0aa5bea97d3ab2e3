[[trial]]
name = "wide"
passed = true

[bitcell]
wp = 2.0  # MP1 and MP2
lp1 = 0.45
lp2 = 0.2

# MN3, MN4 and MN5
wn3 = 0.42
ln3 = 0.25
wn4 = 0.84
ln4 = 0.2
wn5 = 0.84
ln5 = 0.2
wf = 0.84
lf = 0.2

[header]
finger_width = 1.5
finger_length = 0.15
keeper_device = "nfet"  # standard threshold
keeper_width = 0.42
keeper_length = 8.0

[predischarge]
width = 1.8
length = 0.2
hold_width = 3.6
hold_fingers = 2

[other]
list = [1, 2]
flag = false
