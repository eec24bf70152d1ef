* A subcircuit with no .ends.
.subckt pair C B E VSS
XQ1 C B E VSS npn13G2 Nx=1
