* rf_pad with the antenna diodes that commit 2236afc drew, for the ESD path study only
* XDP: dpantenna, anode (p+) on PAD, cathode (NWell) on VCC, 11.44 x 11.44 um.
* XDN: dantenna, anode (substrate) on VSS, cathode (n+) on PAD, 8.13 x 8.13 um.
* No NWell-to-substrate diode: the schematic of 2236afc had none.
.subckt rf_pad PAD VCC VSS
XDP PAD VCC dpantenna w=11.44u l=11.44u
XDN VSS PAD dantenna w=8.13u l=8.13u
.ends rf_pad
