[header]
finger_width = 1.5
finger_length = 0.15
keeper_device = "pfethvt"
keeper_width = 0.42
keeper_length = 1.0
