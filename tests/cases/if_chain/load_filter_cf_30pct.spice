* load_filter with CF1 and CF2 30 % larger in area (side 20.87 um against 18.3 um), written for
* the test of the 10 % move flag: it stands in for an extraction that moves the first pole.
.subckt load_filter OUTP OUTN VCC VSS
XRL1_1 VCC OUTP VSS rppd w=2u l=4.62u
XRL1_2 VCC OUTP VSS rppd w=2u l=4.62u
XRL2_1 VCC OUTN VSS rppd w=2u l=4.62u
XRL2_2 VCC OUTN VSS rppd w=2u l=4.62u
XCF1 OUTP OUTN cap_cmim w=20.87u l=20.87u
XCF2 OUTN OUTP cap_cmim w=20.87u l=20.87u
.ends load_filter
