* guard_ring of kind ntap at its other defaults: the ring's Activ is 11.2 um square outside and
* 10 um inside (A = 25.44 um2, P = 84.8 um), an ntap1 from VCC to the NWell.
.subckt guard_ring VCC
XR1 VCC well ntap1 A=25.44p P=84.8u
.ends guard_ring
