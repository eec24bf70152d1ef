* pair: layout side with XQ2's collector on C instead of M
.subckt pair C B2 B1 E VSS
XQ1 C B2 M VSS npn13G2 Nx=10
XQ2 C B1 E VSS npn13G2 Nx=10
.ends pair
