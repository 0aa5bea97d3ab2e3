# orogate

orogate sizes, compiles and trims a single-ended 6T SRAM column with word-line-gated supply selection on the sky130A process. The cell and the column scheme follow "Ultra Low Power Single-ended 6T SRAM Using 40 nm CMOS Technology" (sections II.A to II.C). Every idle column holds its cells at a reduced rail set by a diode-connected keeper, and a high-threshold header lifts the accessed column to full VDD. The source design's keeper is a PMOS. Here it is an NMOS (nfet_01v8, 0.42/16 um, drain and gate on VDDA), because the drop of a PMOS keeper grows at slow PMOS and -40 C, where the retention voltage of this cell is highest (column periphery page, Keeper and idle rail).

## Set-up

On a fresh machine with the tools below, two commands are needed:

    make
    make test

`make` creates the virtual environment in .venv, installs the package and builds every layout and netlist from source. The command `orogate` is installed in that environment, so it is run as `.venv/bin/orogate`, or as `orogate` after `. .venv/bin/activate`:

    .venv/bin/orogate size --rows 32 --corners tt,ss,ff,sf,fs --vdd 1.62,1.8,1.98

| Command | Use |
|---|---|
| `orogate size` | sizes the column header from the extracted bitcell and writes design/sizing.toml |
| `orogate study` | sizes the bitcell against read, write, retention and hold under the kit's mismatch, and writes design/bitcell_sweep.csv and design/bitcell_mismatch.csv |
| `orogate coldhold` | gives the currents into QB of a settled stored 1 and its flip point at the corners named |
| `orogate keeper` | runs the idle column against the keeper length (and, with --keeper-device, the keeper type) at every locked corner |
| `orogate retention` | ramps VC over mismatched cells of both stored values at every locked corner and gives the hold margin of each keeper with its worst cell; with --hold-seeds it also holds mismatched stored 1s at the idle rail of the first keeper |
| `orogate netlist CELL` | prints the schematic of a leaf cell from design/cells.toml |
| `orogate sense` | gives the switching voltage of the extracted sense inverter at every locked corner and the bitline capacitance it adds |
| `orogate compile --rows R --cols C --word W --out DIR` | tiles R rows (1 to 32) by C columns (1 to 16) from the leaf GDS and writes DIR/NAME.gds, DIR/NAME.spice and one LEF and one Verilog model per cell; one column is the bare column, more columns get a column driver each and a word-line driver a row |
| `orogate column` | gives the VC rail resistance and the BLB wiring capacitance of the column that signoff extracted |
| `orogate trim`, `orogate spec` | not written yet, and each says so with exit status 2 |

The device sizes of every leaf cell are in design/cells.toml, from which the drawing scripts, the schematics and the benches take them.

The header's finger count comes from design/sizing.toml, which `make size` writes by running `orogate size` over every process section and supply (the header sizing page of the reference manual). `make` also compiles the 32-row column sram_32x1 into build/sram_32x1 and the 16 x 16 array sram_16x16 into build/sram_16x16 (`make compile`), and `make views` copies their LEF and Verilog views into views/sram_32x1 and views/sram_16x16, where they are committed and compared with each rebuild by signoff. `make test` runs the unit tests, builds, runs `signoff run signoff/sram.toml -v` whole (the -v lists every passed item) and prints signoff/pending. CI runs .ci/run, which installs what is missing and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 or newer, with klayout, numpy and tqdm from PyPI | the package |
| ngspice | every simulation, one thread per run |
| Icarus Verilog | the simulation test of the Verilog models |
| Magic | drawing the leaf cells from cells/CELL.tcl |
| netgen and KLayout | called by signoff for LVS and DRC |
| signoff | the project's sign-off |
| the sky130A kit under PDK_ROOT | models, Magic technology and DRC decks |

signoff is a tool that the project needs and does not provide. It judges DRC, LVS, extraction and every row of the specification on what the project has built. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN comes with exit status 0, so `make test` and CI pass on it, but the design is not signed off: every failing item stands on signoff/pending, and no release is cut while that list holds a row.

## Layout of the repository

| Path | Contents |
|---|---|
| src/orogate/ | the package |
| cells/ | Magic drawing scripts of the leaf cells and their schematics, which `orogate netlist` writes from design/cells.toml |
| views/ | the committed LEF and Verilog views of sram_32x1, sram_16x16 and their leaf cells, written by `orogate compile` |
| benches/ | ngspice decks |
| signoff/ | sram.toml, the locked sram.limits.toml and the pending list |
| design/ | generated sizing tables |
| doc/ | the reference manual, the bitcell study and the design review |
| tests/ | unit tests, with inputs written here in tests/cases and files from elsewhere in tests/fixtures |
