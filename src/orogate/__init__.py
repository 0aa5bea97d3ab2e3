"""Single-ended 6T SRAM column compiler for sky130A."""

__version__ = "0.1.0"
