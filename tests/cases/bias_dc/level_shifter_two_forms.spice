* level_shifter with fp written two ways and no plain fp
.subckt level_shifter OUTP OUTN IFP IFN VBS VCC VSS
XQF1 cf1 OUTP fp__1 VSS npn13G2 Nx=2
XQF2 cf2 OUTN fn VSS npn13G2 Nx=2
XRC1 VCC cf1 VSS rppd w=1u l=4.02u
XRC2 cf2 VCC VSS rppd w=1u l=4.02u
XRS1 fp__2 IFP VSS rppd w=1u l=2.65u
XRS2 IFN fn VSS rppd w=1u l=2.65u
XQS1 IFP VBS sp VSS npn13G2 Nx=2
XQS2 IFN VBS sn VSS npn13G2 Nx=2
XRE1 VSS sp VSS rppd w=1u l=4.58u
XRE2 sn VSS VSS rppd w=1u l=4.58u
XCP1 IFP IFN cap_cmim w=5u l=5u
XCP2 IFN IFP cap_cmim w=5u l=5u
.ends level_shifter
