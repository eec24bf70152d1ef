* load_filter: reference schematic, written apart from the compiler. Sizes equal designs/sizes.toml
* [load_filter] (tests/test_sizes.py).
* rppd loads RL1 (VCC to OUTP) and RL2 (VCC to OUTN), two units in parallel each (2 mA: 0.5 mA
* a um of width). First IF pole at 250 MHz, split by mode: CM1 (OUTP to VCC) and CM2 (OUTN to
* VCC) hold the common mode at twice the LO 20 dB under the resistive loads alone, and two
* cap_cmim CF1, CF2 between OUTP and OUTN, top plates on opposite sides so that both outputs see
* the same plate parasitics, make up the differential pole. CM1 and CM2 have their bottom plates
* on VCC.
* The dummies at the ends of the rppd row of the tile (designs/load_filter.toml) are the XDRL
* cards, every node on VSS. Each XRL2 unit is written from OUTN to VCC, as the tile draws it.
.subckt load_filter OUTP OUTN VCC VSS
XRL1_1 VCC OUTP VSS rppd w=2u l=4.62u
XRL1_2 VCC OUTP VSS rppd w=2u l=4.62u
XRL2_1 OUTN VCC VSS rppd w=2u l=4.62u
XRL2_2 OUTN VCC VSS rppd w=2u l=4.62u
XCF1 OUTP OUTN cap_cmim w=12.35u l=12.35u
XCF2 OUTN OUTP cap_cmim w=12.35u l=12.35u
XCM1 OUTP VCC cap_cmim w=26.95u l=26.95u
XCM2 OUTN VCC cap_cmim w=26.95u l=26.95u
XDRL_1 VSS VSS VSS rppd w=2u l=4.62u
XDRL_2 VSS VSS VSS rppd w=2u l=4.62u
.ends load_filter
