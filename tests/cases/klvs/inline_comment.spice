* An inline comment, which the converter does not read.
.subckt pair C B E VSS
XQ1 C B E VSS npn13G2 Nx=1 ; one transistor
.ends pair
