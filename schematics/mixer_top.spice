* mixer_top: reference schematic, written apart from the compiler.
* mixer_core with the RF pad (rf_pad: PAD on RF, its diodes to VCC and VSS) at its RF input and
* the probe mux (probe_mux) from IFP and IFN to PROBE, selected by SEL (0: IFP, 1: IFN).
* The bond pads of LOP, LON, IFP, IFN, PROBE, SEL, VCC and VSS hold no device.
.subckt mixer_top RF LOP LON IFP IFN PROBE SEL VCC VSS
Xcore RF LOP LON IFP IFN VCC VSS mixer_core
Xpad RF VCC VSS rf_pad
Xmux IFP IFN PROBE SEL VCC VSS probe_mux
.ends mixer_top
