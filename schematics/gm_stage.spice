* gm_stage: reference schematic, written apart from the compiler. Sizes equal designs/sizes.toml
* [gm_stage] (tests/test_sizes.py).
* RF transconductance pair Q1/Q2 (hbt_pair: two npn13G2 Nx=10 a side, split emitters), emitter
* degeneration Re (four rppd units in parallel a side) to the tail node, tail sink QT (two
* npn13G2 Nx=10, base VBT) with its emitter resistor RT (four units in parallel).
* RF enters single-ended: RFIN through the coupling cap_cmim CC to Q1's base b1. Q2's base b2
* is held at AC ground by the cap_cmim CD. Both bases take their bias from VBRF through equal
* rppd RB1, RB2 (5 kOhm: 1 % added to F).
* The dummies at the ends of each rppd row of the tile (designs/gm_stage.toml) are the XD...
* cards, every node on VSS. Each XRE1 unit is written from the tail to e1, as the tile draws it.
.subckt gm_stage RFIN C1 C2 VBRF VBT VSS
XQ1_1 C1 b1 e1 VSS npn13G2 Nx=10
XQ1_2 C1 b1 e1 VSS npn13G2 Nx=10
XQ2_1 C2 b2 e2 VSS npn13G2 Nx=10
XQ2_2 C2 b2 e2 VSS npn13G2 Nx=10
XRE1_1 tail e1 VSS rppd w=2u l=0.5u
XRE1_2 tail e1 VSS rppd w=2u l=0.5u
XRE1_3 tail e1 VSS rppd w=2u l=0.5u
XRE1_4 tail e1 VSS rppd w=2u l=0.5u
XRE2_1 e2 tail VSS rppd w=2u l=0.5u
XRE2_2 e2 tail VSS rppd w=2u l=0.5u
XRE2_3 e2 tail VSS rppd w=2u l=0.5u
XRE2_4 e2 tail VSS rppd w=2u l=0.5u
XQT_1 tail VBT et VSS npn13G2 Nx=10
XQT_2 tail VBT et VSS npn13G2 Nx=10
XRT_1 et VSS VSS rppd w=2u l=3.61u
XRT_2 et VSS VSS rppd w=2u l=3.61u
XRT_3 et VSS VSS rppd w=2u l=3.61u
XRT_4 et VSS VSS rppd w=2u l=3.61u
XRB1 VBRF b1 VSS rppd w=0.5u l=9.43u
XRB2 VBRF b2 VSS rppd w=0.5u l=9.43u
XCC RFIN b1 cap_cmim w=37.1u l=37.1u
XCD b2 VSS cap_cmim w=51.45u l=51.45u
XDRE_1 VSS VSS VSS rppd w=2u l=0.5u
XDRE_2 VSS VSS VSS rppd w=2u l=0.5u
XDRT_1 VSS VSS VSS rppd w=2u l=3.61u
XDRT_2 VSS VSS VSS rppd w=2u l=3.61u
XDRB_1 VSS VSS VSS rppd w=0.5u l=9.43u
XDRB_2 VSS VSS VSS rppd w=0.5u l=9.43u
.ends gm_stage
