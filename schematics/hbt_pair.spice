* hbt_pair: reference schematic, written apart from the compiler.
* Two npn13G2 transistors A and B, Nx=10 each, two separate devices a side (m=2), split emitters.
* Substrate (bn) of every device on VSS. Sizes equal designs/sizes.toml once it exists.
.subckt hbt_pair CA CB BA BB EA EB VSS
XA1 CA BA EA VSS npn13G2 Nx=10
XA2 CA BA EA VSS npn13G2 Nx=10
XB1 CB BB EB VSS npn13G2 Nx=10
XB2 CB BB EB VSS npn13G2 Nx=10
.ends hbt_pair
