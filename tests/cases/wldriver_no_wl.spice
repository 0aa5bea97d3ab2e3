* a driver whose output is not named WL
.subckt wldriver WLIN_B OUT VDDB VSS
cout OUT VSS 1f
.ends wldriver
