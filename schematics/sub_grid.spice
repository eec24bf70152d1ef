* sub_grid: reference schematic, written apart from the compiler.
* A ptap contact grid under a Metal1 mesh: every contact, the p+ plate and the mesh are one net,
* VSS. The plate is the kit's substrate tie ptap1 from VSS to the substrate (sub), marked as the
* kit's ptap1 PCell marks it. At the defaults (5 x 5 contacts at 2 um) the cell is 10 um square
* and the plate 0.19 um inside it: 9.62 um square, A = 92.5444 um2, P = 38.48 um.
* signoff's LVS reads ptap1 as a wire, so it still finds no device here, and netgen compares the
* card as a subcircuit it does not know; tafgrid.rules checks the layout as one net, VSS.
.subckt sub_grid VSS
XR1 VSS sub ptap1 A=92.5444p P=38.48u
.ends sub_grid
