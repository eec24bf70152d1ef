* sub_grid: reference schematic, written apart from the compiler.
* A ptap contact grid under a Metal1 mesh: every contact, the p+ plate and the mesh are one net,
* VSS. It holds no device: a substrate tie is no circuit element, and the kit's ptap1 is a
* wire in signoff's LVS (ptap1 here is refused just as an empty subcircuit is: "the schematic
* holds no device"). netgen reads this body as empty ("Not checked."); tafgrid.rules checks
* the layout as one net, VSS.
.subckt sub_grid VSS
.ends sub_grid
