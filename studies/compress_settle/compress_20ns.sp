* compress_20ns: benches/compress.sp with each level held 20 ns, for the settling study
* RF 2.4 GHz from 50 ohm, available power stepped by vpow (dBm, the PWL below): 12 segments,
* -40 dBm reference, -30 and -20 dBm, then 1 dB steps from -16 to -8 dBm (design-review F3).
* Settling: 5 ns at the start, then each segment 10 ns of settling and one IF period (10 ns)
* kept: 245 ns at 5 ps. Everything else equals benches/compress.sp.
* LO 2.3 GHz, 0 dBm available from a floating 100 ohm differential source; IF loads 0.5 pF each
* side; PROBE into 1 MOhm || 0.2 pF; SEL on VSS (as benches/conv.sp).
* benches/compress_post.py reads the PWL of vpow from this deck and compress.txt, takes the IF
* tone of V(ifp) - V(ifn) over the RF tone of V(rf) in each kept period, prints p1db_dbm.
* Standalone: `cd benches && ngspice -b compress.sp` (benches/.spiceinit loads the kit's OSDI models);
* signoff drops the .lib and .include lines below and supplies its own.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../schematics/gm_stage.spice
.include ../schematics/quad_stage.spice
.include ../schematics/load_filter.spice
.include ../schematics/level_shifter.spice
.include ../schematics/bias_gen.spice
.include ../schematics/mixer_core.spice
.include ../schematics/rf_pad.spice
.include ../schematics/probe_mux.spice
.include ../schematics/mixer_top.spice
.param vdd=3.3

vcc vcc 0 {vdd}
* RF: EMF amplitude sqrt(8 x 50 ohm x P), P the available power
vpow pow 0 pwl(
+ 0n -40  25n -40  25.001n -30  45n -30
+ 45.001n -20  65n -20  65.001n -16  85n -16
+ 85.001n -15  105n -15  105.001n -14  125n -14
+ 125.001n -13  145n -13  145.001n -12  165n -12
+ 165.001n -11  185n -11  185.001n -10  205n -10
+ 205.001n -9  225n -9  225.001n -8  245n -8 )
brf rfs 0 v = sqrt(8 * 50 * pow(10, (v(pow) - 30) / 10)) * sin(2 * pi * 2.4e9 * time)
rrf rfs rf 50
* LO: EMF amplitude sqrt(8 x 100 ohm x 1 mW) = 0.8944 V, differential, no node to ground
vlo lop_s lon_s dc 0 sin(0 0.8944 2.3e9)
rlop lop_s lop 50
rlon lon_s lon 50
xdut rf lop lon ifp ifn probe 0 vcc 0 mixer_top
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rprobe probe 0 1meg
cprobe probe 0 0.2p

.control
set num_threads=1
set numdgt=15
tran 5p 245n 0 5p
linearize
wrdata compress.txt v(rf) v(ifp) v(ifn) v(pow)
.endc
.end
