* hbt_single: reference schematic, written apart from the compiler.
* One npn13G2 transistor of two separate devices in parallel (m=2), Nx=10 each, as the gm
* stage's tail sink QT (designs/sizes.toml [gm_stage] tail_nx, tail_m). Substrate on VSS.
.subckt hbt_single C B E VSS
XQ1 C B E VSS npn13G2 Nx=10
XQ2 C B E VSS npn13G2 Nx=10
.ends hbt_single
