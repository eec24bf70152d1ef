* quad_stage: reference schematic, written apart from the compiler. Sizes equal designs/sizes.toml
* [quad_stage] (tests/test_sizes.py).
* Switching quad Q3 to Q6 (switch_quad: npn13G2 Nx=1, two devices a transistor), collectors
* cross-coupled: Q3, Q5 to OUTP; Q4, Q6 to OUTN. Bases: Q3, Q6 on LOP; Q4, Q5 on LON.
* Emitters: Q3, Q4 on C1 (Q1's collector); Q5, Q6 on C2.
* LO bias: the divider RTOP/RBOT from VCC sets vlo (2.57 V planned, 3.8 kOhm Thevenin), held by
* the cap_cmim CLO; RLO1, RLO2 (102 ohm each) feed LOP and LON from vlo. LOP and LON are the
* quad bases, DC-coupled (docs/parts.md, review 2 case 3): an LO source must float or be DC-blocked.
* The tile (designs/quad_stage.toml) draws a dummy npn13G2 at each end of the quad's row and a
* dummy rppd at each end of every resistor row: the XD... cards, every node on VSS.
.subckt quad_stage C1 C2 OUTP OUTN LOP LON VCC VSS
XQ3_1 OUTP LOP C1 VSS npn13G2 Nx=1
XQ3_2 OUTP LOP C1 VSS npn13G2 Nx=1
XQ4_1 OUTN LON C1 VSS npn13G2 Nx=1
XQ4_2 OUTN LON C1 VSS npn13G2 Nx=1
XQ5_1 OUTP LON C2 VSS npn13G2 Nx=1
XQ5_2 OUTP LON C2 VSS npn13G2 Nx=1
XQ6_1 OUTN LOP C2 VSS npn13G2 Nx=1
XQ6_2 OUTN LOP C2 VSS npn13G2 Nx=1
XRTOP VCC vlo VSS rppd w=0.5u l=8.85u
XRBOT vlo VSS VSS rppd w=0.5u l=33.29u
XRLO1_1 vlo LOP VSS rppd w=0.5u l=0.52u
XRLO1_2 vlo LOP VSS rppd w=0.5u l=0.52u
XRLO1_3 vlo LOP VSS rppd w=0.5u l=0.52u
XRLO1_4 vlo LOP VSS rppd w=0.5u l=0.52u
XRLO2_1 LON vlo VSS rppd w=0.5u l=0.52u
XRLO2_2 LON vlo VSS rppd w=0.5u l=0.52u
XRLO2_3 LON vlo VSS rppd w=0.5u l=0.52u
XRLO2_4 LON vlo VSS rppd w=0.5u l=0.52u
XCLO vlo VSS cap_cmim w=26u l=26u
XDQ_1 VSS VSS VSS VSS npn13G2 Nx=1
XDQ_2 VSS VSS VSS VSS npn13G2 Nx=1
XDRLO_1 VSS VSS VSS rppd w=0.5u l=0.52u
XDRLO_2 VSS VSS VSS rppd w=0.5u l=0.52u
XDRTOP_1 VSS VSS VSS rppd w=0.5u l=8.85u
XDRTOP_2 VSS VSS VSS rppd w=0.5u l=8.85u
XDRBOT_1 VSS VSS VSS rppd w=0.5u l=33.29u
XDRBOT_2 VSS VSS VSS rppd w=0.5u l=33.29u
.ends quad_stage
