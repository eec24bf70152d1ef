* rppd_array: reference schematic, written apart from the compiler.
* Two matched rppd poly resistors A and B, two units a group (units=2), units in parallel,
* each unit w=1u l=4u with no bends (b=0): A from A1 to A2, B from B1 to B2.
* Two dummies (one at each end of the row), both terminals and the substrate (bn) on VSS.
* Substrate (bn) of every unit on VSS. Card: rppd 1 2 bn of the kit's resistors_mod.lib.
.subckt rppd_array A1 A2 B1 B2 VSS
XA1 A1 A2 VSS rppd w=1u l=4u
XA2 A1 A2 VSS rppd w=1u l=4u
XB1 B1 B2 VSS rppd w=1u l=4u
XB2 B1 B2 VSS rppd w=1u l=4u
XDUM1 VSS VSS VSS rppd w=1u l=4u
XDUM2 VSS VSS VSS rppd w=1u l=4u
.ends rppd_array
