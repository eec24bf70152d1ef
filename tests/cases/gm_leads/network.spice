* a hand network: e1 from the npn emitter node through 2 ohm, then 4 ohm to each of two rppd ends (4 ohm in all); b1 with no resistor
.subckt t C1 RFIN VSS
X1 C1 b1 e1 VSS npn13g2 nx=10
X2 e1__t0 tail VSS rppd l=0.5u w=2u b=0
X3 tail e1__t1 VSS rppd l=0.5u w=2u b=0
X4 RFIN b1 cap_cmim l=37.1u w=37.1u
R1 e1 e1__n0 2
R2 e1__n0 e1__t0 4.0
R3 e1__t1 e1__n0 4e0
R4 tail VSS 100
.ends t
