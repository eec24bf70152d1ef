* bias_gen: reference schematic, written apart from the compiler. Sizes equal designs/sizes.toml
* [bias_gen] (tests/test_sizes.py).
* One reference branch: VCC - RREF - VBRF - RSH - VBT - QR (npn13G2 Nx=1, diode-connected) -
* RER - VSS, 0.2 mA planned. VBT = Vbe + 0.45 V drives the tail sink (ratio 20 by Nx, equal
* emitter-resistor drops). VBRF = VBT + 0.54 V biases the gm pair's bases, so that the tail
* sink sits at 0.5 V Vce. RISO (5 kOhm) feeds VBS, the follower sinks' base, from VBT.
* Each bias node is decoupled to VSS by a cap_cmim (CVBRF, CVBT, CVBS).
.subckt bias_gen VBRF VBT VBS VCC VSS
XRREF VCC VBRF VSS rppd w=0.5u l=13.48u
XRSH VBRF VBT VSS rppd w=0.5u l=4.81u
XQR VBT VBT er VSS npn13G2 Nx=1
XRER er VSS VSS rppd w=0.5u l=4.09u
XRISO VBT VBS VSS rppd w=0.5u l=9.43u
XCVBRF VBRF VSS cap_cmim w=20.95u l=20.95u
XCVBT VBT VSS cap_cmim w=20.95u l=20.95u
XCVBS VBS VSS cap_cmim w=20.95u l=20.95u
.ends bias_gen
