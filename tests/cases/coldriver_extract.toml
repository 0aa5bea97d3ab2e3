include = "signoff/sram.limits.toml"
name = "coldriver_extract"

[library]
cells = ["coldriver"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
