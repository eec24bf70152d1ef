* pair: layout side with XQ1 at Nx=4; the reference has Nx=10
.subckt pair C B2 B1 E VSS
XQ1 C B2 M VSS npn13G2 Nx=4
XQ2 M B1 E VSS npn13G2 Nx=10
.ends pair
