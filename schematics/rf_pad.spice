* rf_pad: reference schematic, written apart from the compiler.
* The RF pad's two antenna diodes; the bond pad itself (TopMetal2, passivation opening, stack
* to Metal1) is layout only and has no device here.
* XDP: dpantenna, anode (p+) on PAD, cathode (NWell) on VCC, 11.44 x 11.44 um.
* XDN: dantenna, anode (substrate) on VSS, cathode (n+) on PAD, 8.13 x 8.13 um.
* Size reason: ESD, not noise. The kit's default 0.78 x 0.78 um diodes give 0.63 fF (dantenna)
* and 0.37 fF (dpantenna) at the pad's DC, about 1 fF in all, and protect nothing. The plan's
* budget is 100 to 150 fF of junction in all (architecture section 4, design-review finding R9).
* Junction at PAD = 0 V DC (dantenna at 0 V, dpantenna reverse-biased by 3.3 V), typ, from the
* kit's model in an .ac run (tafgrid.sizing.pad_mux.rf_pad_sizes): dantenna 62.53 fF,
* dpantenna 62.49 fF, 125.03 fF in all; the same at all five corners (cornerDIO has no corner
* parameter for these diodes).
* Ports: PAD VCC VSS. Sizes equal designs/sizes.toml [rf_pad].
.subckt rf_pad PAD VCC VSS
XDP PAD VCC dpantenna w=11.44u l=11.44u
XDN VSS PAD dantenna w=8.13u l=8.13u
.ends rf_pad
