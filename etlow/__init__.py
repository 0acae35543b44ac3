"""Near-threshold characterisation of sky130 cells."""
