* bias_gen with plain resistors of designs/sizes.toml [bias_gen]'s values in place of the rppd,
* so that ngspice reports each branch current (@r...[i]) for the check of the port-current
* arithmetic. QR and the decoupling caps are the reference's.
.subckt bias_gen VBRF VBT VBS VCC VSS
RREF VCC VBRF 6850.05
RSH VBRF VBT 2619.06
XQR VBT VBT er VSS npn13G2 Nx=1
RER er VSS 2500.53
RISO VBT VBS 4999.96
XCVBRF VBRF VSS cap_cmim w=20.95u l=20.95u
XCVBT VBT VSS cap_cmim w=20.95u l=20.95u
XCVBS VBS VSS cap_cmim w=20.95u l=20.95u
.ends bias_gen
