* guard_ring: reference schematic, written apart from the compiler.
* A closed tap ring: kind ptap (p+ in pSD on the substrate, port VSS) at the defaults. The ring's
* Activ, Cont and Metal1 are one net. The ring is the kit's substrate tie ptap1 from VSS to the
* substrate (sub). At the defaults the ring's Activ is 11.2 um square outside and 10 um inside:
* A = 11.2^2 - 10^2 = 25.44 um2, P = 4 x 11.2 + 4 x 10 = 84.8 um. signoff's LVS reads ptap1 as a
* wire, so it still finds no device here. The ntap kind (port VCC) is an ntap1 from VCC to the
* NWell (well) of the same size.
.subckt guard_ring VSS
XR1 VSS sub ptap1 A=25.44p P=84.8u
.ends guard_ring
