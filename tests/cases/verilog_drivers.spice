* ports of the word-line and column drivers, in the order that cells/wldriver.spice and
* cells/coldriver.spice will have, for the model tests until those schematics are written
.subckt wldriver WLIN_B WL VDDB VSS
.ends wldriver

.subckt coldriver CS WE DIN SO DOUT WA WAB VDD VSS
.ends coldriver
