* R3 written 4ohm: the reader takes plain numbers only and must refuse it
.subckt t C1 RFIN VSS
X1 C1 b1 e1 VSS npn13g2 nx=10
X2 e1__t0 tail VSS rppd l=0.5u w=2u b=0
X3 tail e1__t1 VSS rppd l=0.5u w=2u b=0
X4 RFIN b1 cap_cmim l=37.1u w=37.1u
R1 e1 e1__n0 2
R2 e1__n0 e1__t0 4.0
R3 e1__t1 e1__n0 4ohm
R4 tail VSS 100
.ends t
