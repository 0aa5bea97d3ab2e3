* access timing, in seconds from the start of each 10 ns cycle, every edge a ramp of tedge
* WLIN_B falls at tlead and rises twrite or tread later, and ACC rises tboost after its fall
* A write sets DIN with WE low at the start of its cycle, CS rises tsetup later, and WE rises
* with WLIN_B. WA so joins the written cell to the grounded bitline before WAB takes over, which
* brings QB of a stored 1 back to ground. The clears of earlier accesses of the column can leave
* it near -0.22 V, where a write 0 through WAB alone fails at ss and fs 1.62 V 85 C.
* PD of a read falls tdischarge into the cycle, so the bitline is still held while the fall of
* CSB, whose track runs beside BLB in the header, couples into it. PD falling with CSB leaves
* that kick on the floating bitline near -0.1 V, where a read of a stored 0 can flip the cell at
* sf 1.98 V 85 C.
* CS falls trelease before WLIN_B rises, so WA is low while WL still joins X to the bitline.
* WA falling after WL has closed leaves QB of a stored 1 near -0.28 V, and a write 0 of that
* cell in the next cycle then fails.
* ACC, PD and CSB return trecover after WLIN_B rises
* After every write, every word line is pulsed for tclear, starting tsettle after that return,
* with WA and WAB low (CS low) and PD high, to empty X of every cell. This clear is the one
* exception to one-hot row select.
.param tcycle=10n tedge=50p tlead=1n twrite=3n tread=6.5n trecover=0.5n
.param trelease=0.8n tboost=0.6n tsettle=1n tclear=1n tsetup=0.3n tdischarge=0.4n
* the word-line driver must take WL to 90 % within twl of the half-way point of WLIN_B, and the
* column driver WA and WAB to 90 % on a rise and 10 % on a fall within tdrive of that of CS
.param twl=0.3n tdrive=0.65n
.csparam tcycle={tcycle}
.csparam tedge={tedge}
.csparam tlead={tlead}
.csparam twrite={twrite}
.csparam tread={tread}
.csparam trecover={trecover}
.csparam trelease={trelease}
.csparam tboost={tboost}
.csparam tsettle={tsettle}
.csparam tclear={tclear}
.csparam tsetup={tsetup}
.csparam tdischarge={tdischarge}
.csparam twl={twl}
.csparam tdrive={tdrive}
