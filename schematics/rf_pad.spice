* rf_pad: reference schematic, written apart from the compiler.
* The RF pad's two ESD diodes, the kit's 2 kV class (sg13g2_esd.lib); the bond pad itself
* (TopMetal2, passivation opening) is layout only and has no device here.
* XDP: diodevdd_2kv, p+ (PAD) in an NWell (VCC): a positive strike on PAD goes to VCC.
* XDN: diodevss_2kv, n+ (PAD) on the substrate (VSS): a negative strike on PAD comes from VSS.
* Both subcircuits take VDD PAD VSS, and each holds its guard rings' NWell-to-substrate diode
* (dsub_2kv, VSS to VDD).
* Size reason: the plan's 2 kV HBM class (architecture section 4). The kit draws one size:
* 35 um2 of junction a diode, rs 8.3 ohm (diodevdd) and 5.7 ohm (diodevss). The antenna
* diodes drawn before carried 3.3 kOhm and are no ESD diodes (design-review U3).
* Junction at PAD, designs/sizes.toml [rf_pad] (an .ac run of the kit's models).
* Ports: PAD VCC VSS.
.subckt rf_pad PAD VCC VSS
XDP VCC PAD VSS diodevdd_2kv
XDN VCC PAD VSS diodevss_2kv
.ends rf_pad
