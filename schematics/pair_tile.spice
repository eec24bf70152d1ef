* pair_tile: reference schematic, written apart from the compiler.
* A degenerated differential pair. hbt_pair side A (Q1) and side B (Q2), split emitters e1 and e2.
* rppd_array group A from e1 (its end A2) to the tail node T (A1), group B from e2 (B1) to T (B2).
* cmim_array from Q2's base BB to VSS (base decoupling).
* The subcircuits are the cells' own references: schematics/hbt_pair.spice, rppd_array.spice,
* cmim_array.spice, each at its defaults.
.subckt pair_tile CA CB BA BB T VSS
Xq CA CB BA BB e1 e2 VSS hbt_pair
Xre T e1 e2 T VSS rppd_array
Xcd BB VSS cmim_array
.ends pair_tile
