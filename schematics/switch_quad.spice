* switch_quad: reference schematic, written apart from the compiler.
* Gilbert switching quad Q3 to Q6, npn13G2 Nx=4, two separate devices a transistor (m=2).
* Collectors: Q3, Q5 to OUTP; Q4, Q6 to OUTN. Bases: Q3, Q6 to LOP; Q4, Q5 to LON.
* Emitters: Q3, Q4 to EA; Q5, Q6 to EB. Four dummies (one at each end of both rows),
* collector, base, emitter and substrate on VSS.
.subckt switch_quad OUTP OUTN LOP LON EA EB VSS
XQ3_1 OUTP LOP EA VSS npn13G2 Nx=4
XQ3_2 OUTP LOP EA VSS npn13G2 Nx=4
XQ4_1 OUTN LON EA VSS npn13G2 Nx=4
XQ4_2 OUTN LON EA VSS npn13G2 Nx=4
XQ5_1 OUTP LON EB VSS npn13G2 Nx=4
XQ5_2 OUTP LON EB VSS npn13G2 Nx=4
XQ6_1 OUTN LOP EB VSS npn13G2 Nx=4
XQ6_2 OUTN LOP EB VSS npn13G2 Nx=4
XDUM1 VSS VSS VSS VSS npn13G2 Nx=4
XDUM2 VSS VSS VSS VSS npn13G2 Nx=4
XDUM3 VSS VSS VSS VSS npn13G2 Nx=4
XDUM4 VSS VSS VSS VSS npn13G2 Nx=4
.ends switch_quad
