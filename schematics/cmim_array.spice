* cmim_array: reference schematic, written apart from the compiler.
* Four cap_cmim units (nx=2 columns, ny=2 rows), MIM 6.99 x 6.99 um each, all in parallel.
* Top plate (PLUS, TopMetal1) on TOP, bottom plate (MINUS, Metal5) on BOT; no substrate port.
.subckt cmim_array TOP BOT
XC1 TOP BOT cap_cmim w=6.99u l=6.99u
XC2 TOP BOT cap_cmim w=6.99u l=6.99u
XC3 TOP BOT cap_cmim w=6.99u l=6.99u
XC4 TOP BOT cap_cmim w=6.99u l=6.99u
.ends cmim_array
