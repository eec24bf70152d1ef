* Deliberate test case: schematics/hbt_pair.spice with XB2's collector on CA instead of CB.
.subckt hbt_pair CA CB BA BB EA EB VSS
XA1 CA BA EA VSS npn13G2 Nx=10
XA2 CA BA EA VSS npn13G2 Nx=10
XB1 CB BB EB VSS npn13G2 Nx=10
XB2 CA BB EB VSS npn13G2 Nx=10
.ends hbt_pair
