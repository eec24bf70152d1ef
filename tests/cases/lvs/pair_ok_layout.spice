* pair: cascode of two npn13G2, Nx=10 each; layout side, matches pair_ref.spice
.subckt pair C B2 B1 E VSS
XQ1 C B2 M VSS npn13G2 Nx=10
XQ2 M B1 E VSS npn13G2 Nx=10
.ends pair
