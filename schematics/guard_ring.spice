* guard_ring: reference schematic, written apart from the compiler.
* A closed tap ring: kind ptap (p+ in pSD on the substrate, port VSS) at the defaults. The ring's
* Activ, Cont and Metal1 are one net. It holds no device: a substrate or well tie is no circuit
* element, and the kit's ptap1/ntap1 are wires in signoff's LVS (a ptap1 here is refused just as
* an empty subcircuit is: "the schematic holds no device"). The ntap kind (port VCC) has the
* same empty body with VCC for VSS.
.subckt guard_ring VSS
.ends guard_ring
