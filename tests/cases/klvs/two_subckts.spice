* A second subcircuit beside the one asked for.
.subckt pair C B E VSS
XQ1 C B E VSS npn13G2 Nx=1
.ends pair
.subckt other A
.ends other
