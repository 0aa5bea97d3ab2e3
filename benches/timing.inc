* access timing, in seconds from the start of each 10 ns cycle
.param tcycle=10n tedge=50p tlead=1n twrite=3n tread=5n trecover=0.5n
.csparam tcycle={tcycle}
.csparam tedge={tedge}
.csparam tlead={tlead}
.csparam twrite={twrite}
.csparam tread={tread}
.csparam trecover={trecover}
