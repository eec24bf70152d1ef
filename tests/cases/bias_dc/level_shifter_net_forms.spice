* level_shifter with fp and sp written as NET__ forms, as an extraction can write them
.subckt level_shifter OUTP OUTN IFP IFN VBS VCC VSS
XQF1 cf1 OUTP fp__label2 VSS npn13G2 Nx=2
XQF2 cf2 OUTN fn VSS npn13G2 Nx=2
XRC1 VCC cf1 VSS rppd w=1u l=4.99u
XRC2 cf2 VCC VSS rppd w=1u l=4.99u
XRS1 fp__label2 IFP VSS rppd w=1u l=2.65u
XRS2 IFN fn VSS rppd w=1u l=2.65u
XRK1 IFP ck1 VSS rppd w=1u l=1.25u
XRK2 ck2 IFN VSS rppd w=1u l=1.25u
XQS1 ck1 VBS sp__label5xt0 VSS npn13G2 Nx=2
XQS2 ck2 VBS sn VSS npn13G2 Nx=2
XRE1 VSS sp__label5xt0 VSS rppd w=1u l=4.58u
XRE2 sn VSS VSS rppd w=1u l=4.58u
XCP1 IFP IFN cap_cmim w=5u l=5u
XCP2 IFN IFP cap_cmim w=5u l=5u
.ends level_shifter
