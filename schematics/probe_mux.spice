* probe_mux: reference schematic, written apart from the compiler.
* Two sg13_hv transmission gates and an inverter; SEL picks IFP or IFN onto PROBE.
* Gate P (XMNP, XMPP) joins IFP to PROBE. Gate N (XMNN, XMPN) joins IFN to PROBE.
* SEL = 0 turns gate P on: PROBE carries IFP. SEL = 1 turns gate N on: PROBE carries IFN.
* Inverter XMNI, XMPI makes SELB from SEL. Gate P: NMOS gate on SELB, PMOS gate on SEL.
* Gate N: NMOS gate on SEL, PMOS gate on SELB.
* NMOS bulk on VSS, PMOS bulk on VCC. l = 0.45 um for all six (Gat.a3, 3.3 V NFET minimum;
* Gat.a4 allows 0.40 um for the PFET).
* Switch widths: the smallest of a fixed list (NMOS 1 to 32 um, PMOS twice the NMOS) whose loss
* IFP to PROBE at 100 MHz into 1 Mohm || 0.2 pF is 0.3 dB or less at all five corners and IF DC
* 1.35, 1.5 and 1.65 V (tafgrid.sizing.pad_mux.probe_mux_sizes): worst 0.2125 dB (slow, 1.65 V);
* Ron 1291 ohm at 1.5 V, typ; the off gate adds 2.85 fF at IFN (SEL = 0, typ, 1.5 V).
* Ports: IFP IFN PROBE SEL VCC VSS. Sizes equal designs/sizes.toml [probe_mux].
.subckt probe_mux IFP IFN PROBE SEL VCC VSS
XMNP PROBE SELB IFP VSS sg13_hv_nmos w=2u l=0.45u
XMPP PROBE SEL IFP VCC sg13_hv_pmos w=4u l=0.45u
XMNN PROBE SEL IFN VSS sg13_hv_nmos w=2u l=0.45u
XMPN PROBE SELB IFN VCC sg13_hv_pmos w=4u l=0.45u
XMNI SELB SEL VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPI SELB SEL VCC VCC sg13_hv_pmos w=2u l=0.45u
.ends probe_mux
