# orogate

orogate sizes, compiles and trims a single-ended 6T SRAM column with word-line-gated supply selection on the sky130A process. The cell and the column scheme follow "Ultra Low Power Single-ended 6T SRAM Using 40 nm CMOS Technology" (section II).

## Set-up

On a fresh machine with the tools listed below, two commands are needed:

    make
    make test

`make` creates the virtual environment in .venv, installs the package and builds every layout and netlist from source. `make test` runs the unit tests, builds, runs `signoff run signoff/sram.toml` whole and prints signoff/pending.
