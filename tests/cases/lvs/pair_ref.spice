* pair: reference; same circuit as pair_ok_layout.spice, other instance names and order
.subckt pair C B2 B1 E VSS
XR2 M B1 E VSS npn13G2 Nx=10
XR1 C B2 M VSS npn13G2 Nx=10
.ends pair
