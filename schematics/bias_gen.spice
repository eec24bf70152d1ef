* bias_gen: reference schematic, written apart from the compiler. Sizes equal designs/sizes.toml
* [bias_gen] (tests/test_sizes.py).
* One reference branch: VCC - RREF - VBRF - RSH - VBT - QR (npn13G2 Nx=1, diode-connected) -
* RER - VSS, 0.2 mA planned. VBT = Vbe + 0.5 V drives the tail sink (ratio 20 by Nx, equal
* emitter-resistor drops). VBRF = VBT + 0.54 V biases the gm pair's bases, so that the tail
* sink sits at 0.5 V Vce. RISO (5 kOhm) feeds VBS, the follower sinks' base, from VBT.
* Each bias node is decoupled to VSS by a cap_cmim (CVBRF, CVBT, CVBS).
* The dummies at the ends of each rppd row of the tile (designs/bias_gen.toml) are the XD...
* cards, every node on VSS.
.subckt bias_gen VBRF VBT VBS VCC VSS
XRREF VCC VBRF VSS rppd w=0.5u l=13.02u
XRSH VBRF VBT VSS rppd w=0.5u l=4.81u
XQR VBT VBT er VSS npn13G2 Nx=1
XRER er VSS VSS rppd w=0.5u l=4.58u
XRISO VBT VBS VSS rppd w=0.5u l=9.43u
XCVBRF VBRF VSS cap_cmim w=20.95u l=20.95u
XCVBT VBT VSS cap_cmim w=20.95u l=20.95u
XCVBS VBS VSS cap_cmim w=20.95u l=20.95u
XDRREF_1 VSS VSS VSS rppd w=0.5u l=13.02u
XDRREF_2 VSS VSS VSS rppd w=0.5u l=13.02u
XDRSH_1 VSS VSS VSS rppd w=0.5u l=4.81u
XDRSH_2 VSS VSS VSS rppd w=0.5u l=4.81u
XDRER_1 VSS VSS VSS rppd w=0.5u l=4.58u
XDRER_2 VSS VSS VSS rppd w=0.5u l=4.58u
XDRISO_1 VSS VSS VSS rppd w=0.5u l=9.43u
XDRISO_2 VSS VSS VSS rppd w=0.5u l=9.43u
.ends bias_gen
