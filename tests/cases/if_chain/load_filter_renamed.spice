* load_filter under another subcircuit name
.subckt load_filter_c OUTP OUTN VCC VSS
XRL1_1 VCC OUTP VSS rppd w=2u l=4.62u
XRL1_2 VCC OUTP VSS rppd w=2u l=4.62u
XRL2_1 VCC OUTN VSS rppd w=2u l=4.62u
XRL2_2 VCC OUTN VSS rppd w=2u l=4.62u
XCF1 OUTP OUTN cap_cmim w=18.3u l=18.3u
XCF2 OUTN OUTP cap_cmim w=18.3u l=18.3u
.ends load_filter_c
