* case3_lo_dc: quad operating point with LOP/LON floating, DC-coupled to 50 ohm, and through 10 pF to 50 ohm
* Study deck: ideal sources, ideal resistors (no rppd), hbt_typ, T = 27 C.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

* switch_quad with its LO bias divider, 400 ohm loads and a resistor tail
* divider per base: 2.5 kohm to VCC, 9.4 kohm to VSS -> 2.607 V open-circuit, 1.975 kohm Thevenin
* tail: 1.21 kohm from EA and from EB to VSS, 1.5 mA each at v(ea) = 1.815 V (value from an ideal-sink run)
.subckt quad_lo outp outn lop lon ea eb vcc
r1p vcc lop 2.5k
r2p lop 0 9.4k
r1n vcc lon 2.5k
r2n lon 0 9.4k
xq3a outp lop ea 0 npn13G2 Nx=4
xq3b outp lop ea 0 npn13G2 Nx=4
xq4a outn lon ea 0 npn13G2 Nx=4
xq4b outn lon ea 0 npn13G2 Nx=4
xq5a outp lon eb 0 npn13G2 Nx=4
xq5b outp lon eb 0 npn13G2 Nx=4
xq6a outn lop eb 0 npn13G2 Nx=4
xq6b outn lop eb 0 npn13G2 Nx=4
rta ea 0 1.21k
rtb eb 0 1.21k
rlp vcc outp 400
rln vcc outn 400
.ends quad_lo

vcc vcc 0 3.3

* (a) LOP/LON floating: ideal DC-blocked drive
xa outp_a outn_a lop_a lon_a ea_a eb_a vcc quad_lo

* (b) LOP/LON straight to the generator's 50 ohm output at 0 V DC
xb outp_b outn_b lop_b lon_b ea_b eb_b vcc quad_lo
rgp_b lop_b 0 50
rgn_b lon_b 0 50

* (c) LOP/LON through a 10 pF on-chip series capacitor to the 50 ohm generator
xc outp_c outn_c lop_c lon_c ea_c eb_c vcc quad_lo
ccp_c lop_c gp_c 10p
ccn_c lon_c gn_c 10p
rgp_c gp_c 0 50
rgn_c gn_c 0 50

.control
set num_threads=1
op
let v_lop_a = v(lop_a)
let v_lop_b = v(lop_b)
let v_lop_c = v(lop_c)
let v_ea_a = v(ea_a)
let v_ea_b = v(ea_b)
let v_ea_c = v(ea_c)
* collector current of the quad, taken from the two 400 ohm loads
let i_quad_ma_a = 1000 * (6.6 - v(outp_a) - v(outn_a)) / 400
let i_quad_ma_b = 1000 * (6.6 - v(outp_b) - v(outn_b)) / 400
let i_quad_ma_c = 1000 * (6.6 - v(outp_c) - v(outn_c)) / 400
* current the emitters take, through the 1.21 kohm tail resistors
let i_tail_ma_a = 1000 * (v(ea_a) + v(eb_a)) / 1.21k
let i_tail_ma_b = 1000 * (v(ea_b) + v(eb_b)) / 1.21k
let i_tail_ma_c = 1000 * (v(ea_c) + v(eb_c)) / 1.21k
let vce_quad_a = v(outp_a) - v(ea_a)
print v_lop_a v_lop_b v_lop_c v_ea_a v_ea_b v_ea_c i_quad_ma_a i_quad_ma_b i_quad_ma_c i_tail_ma_a i_tail_ma_b i_tail_ma_c vce_quad_a
.endc
.end
