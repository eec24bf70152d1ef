* level_shifter: reference schematic, written apart from the compiler. Sizes equal
* designs/sizes.toml [level_shifter] (tests/test_sizes.py).
* Emitter followers QF1 (base OUTP) and QF2 (base OUTN), npn13G2 Nx=2, collectors fed through
* the rppd drops RC1, RC2 so that their Vce stays near 1.0 V. Each emitter reaches its IF output
* through the rppd RS1, RS2: the sink current drops 0.30 V on it (level shift) and RS, with the
* follower's own emitter resistance, and the IF node's capacitance are the second IF pole
* (250 MHz planned with the 0.5 pF load, the probe mux and the wiring).
* Sinks QS1, QS2 (npn13G2 Nx=2, base VBS) with emitter resistors RE1, RE2 (0.5 V, review R8),
* their collectors fed from the IF nodes through the rppd drops RK1, RK2 so that their Vce stays
* near 0.9 V (it follows VCC).
* Two cap_cmim CP1, CP2 between IFP and IFN, top plates on opposite sides.
* The dummies at the ends of each rppd row of the tile (designs/level_shifter.toml) are the XD...
* cards, every node on VSS. The second unit of each rppd pair is written as the tile draws it:
* XRC2 from cf2 to VCC, XRS2 from IFN to fn, XRK2 from ck2 to IFN, and XRE1 from VSS to sp.
.subckt level_shifter OUTP OUTN IFP IFN VBS VCC VSS
XQF1 cf1 OUTP fp VSS npn13G2 Nx=2
XQF2 cf2 OUTN fn VSS npn13G2 Nx=2
XRC1 VCC cf1 VSS rppd w=1u l=4.99u
XRC2 cf2 VCC VSS rppd w=1u l=4.99u
XRS1 fp IFP VSS rppd w=1u l=2.65u
XRS2 IFN fn VSS rppd w=1u l=2.65u
XRK1 IFP ck1 VSS rppd w=1u l=1.25u
XRK2 ck2 IFN VSS rppd w=1u l=1.25u
XQS1 ck1 VBS sp VSS npn13G2 Nx=2
XQS2 ck2 VBS sn VSS npn13G2 Nx=2
XRE1 VSS sp VSS rppd w=1u l=4.58u
XRE2 sn VSS VSS rppd w=1u l=4.58u
XCP1 IFP IFN cap_cmim w=5u l=5u
XCP2 IFN IFP cap_cmim w=5u l=5u
XDRC_1 VSS VSS VSS rppd w=1u l=4.99u
XDRC_2 VSS VSS VSS rppd w=1u l=4.99u
XDRK_1 VSS VSS VSS rppd w=1u l=1.25u
XDRK_2 VSS VSS VSS rppd w=1u l=1.25u
XDRS_1 VSS VSS VSS rppd w=1u l=2.65u
XDRS_2 VSS VSS VSS rppd w=1u l=2.65u
XDRE_1 VSS VSS VSS rppd w=1u l=4.58u
XDRE_2 VSS VSS VSS rppd w=1u l=4.58u
.ends level_shifter
