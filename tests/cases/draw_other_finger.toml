[header]
finger_width = 2.0
finger_length = 0.15
keeper_device = "nfet"
keeper_width = 0.42
keeper_length = 16.0
