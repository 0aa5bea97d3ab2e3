set boundary {0.000 0.000 1.950 4.730}
