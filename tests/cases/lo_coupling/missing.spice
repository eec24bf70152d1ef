* LON-OUTN missing
.subckt quad_stage C1 C2 OUTP OUTN LOP LON VCC VSS
C0 LOP OUTP 0.25f
C1 OUTP LON__w1 1e-16
C2 LON__w2 OUTP 0.15f
C3 LOP OUTN 2.0e-16
C5 LOP VSS 5e-15
.ends quad_stage
