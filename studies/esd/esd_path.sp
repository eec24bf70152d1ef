* esd_path: pad voltage of rf_pad with the 2 kV HBM peak current forced into PAD, DC
* Four copies of rf_pad, one a case: +1.33 A or -1.33 A into PAD (2000 V / 1500 ohm, rounded
* as design-review U3 has it), one rail on ground as the return, the other rail left open on
* 1 GOhm. Every pad voltage is PAD against the return rail, which is node 0.
* Run through studies/esd/esd_path.py, which puts the typ model lines and one rf_pad netlist
* (reference schematic, extraction, or the antenna diodes) above this deck.
* Standalone: `cd studies/esd && ngspice -b esd_path.sp` runs the reference schematic.
* esd_path.txt gets one `name = value` line a case, in V.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../../schematics/rf_pad.spice
.param i_hbm=1.33

* return on VCC
ivcc_plus 0 pad_vcc_plus {i_hbm}
xvcc_plus pad_vcc_plus 0 vss_vcc_plus rf_pad
rvcc_plus vss_vcc_plus 0 1g
ivcc_minus pad_vcc_minus 0 {i_hbm}
xvcc_minus pad_vcc_minus 0 vss_vcc_minus rf_pad
rvcc_minus vss_vcc_minus 0 1g

* return on VSS
ivss_plus 0 pad_vss_plus {i_hbm}
xvss_plus pad_vss_plus vcc_vss_plus 0 rf_pad
rvss_plus vcc_vss_plus 0 1g
ivss_minus pad_vss_minus 0 {i_hbm}
xvss_minus pad_vss_minus vcc_vss_minus 0 rf_pad
rvss_minus vcc_vss_minus 0 1g

.control
set num_threads=1
set numdgt=10
op
let pad_vcc_plus = v(pad_vcc_plus)
let pad_vcc_minus = v(pad_vcc_minus)
let pad_vss_plus = v(pad_vss_plus)
let pad_vss_minus = v(pad_vss_minus)
print pad_vcc_plus > esd_path.txt
print pad_vcc_minus >> esd_path.txt
print pad_vss_plus >> esd_path.txt
print pad_vss_minus >> esd_path.txt
.endc
.end
