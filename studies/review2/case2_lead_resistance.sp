* case2_lead_resistance: NF of the gm pair at 2.4 GHz with 0 and 5 ohm in each Q1/Q2 base and emitter lead
* Study deck: ideal sources, ideal resistors (no rppd), hbt_typ, T = 27 C.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

.param rlead=0
.param vb=2.6
* vb = 2.6 V puts Vce near 0.9 V with the collectors straight on 400 ohm loads to 3.3 V

vcc vcc 0 3.3
vbias vb 0 {vb}

* RF port: 50 ohm source, large coupling capacitor into Q1's base
vrf rfs 0 dc 0 ac 1
rs rfs rfp 50
ccpl rfp b1 1u
* base bias through large inductors (noiseless); Q2's base at AC ground through a large capacitor
lb1 vb b1 1m
lb2 vb b2 1m
cb2 b2 0 1u

* lead resistance: one per lead, per side, floored at 1 mohm: ngspice sets a 0 ohm resistor to 1e-12 ohm,
* and the op then breaks KCL (83 uA into each base lead where 1.9 uA flows); 1 mohm adds 8e-5 to F
rlb1 b1 b1i {max(rlead,1m)}
rlb2 b2 b2i {max(rlead,1m)}
rle1 e1i e1 {max(rlead,1m)}
rle2 e2i e2 {max(rlead,1m)}

* gm pair: two npn13G2 Nx=10 a side
xq1a c1 b1i e1i 0 npn13G2 Nx=10
xq1b c1 b1i e1i 0 npn13G2 Nx=10
xq2a c2 b2i e2i 0 npn13G2 Nx=10
xq2b c2 b2i e2i 0 npn13G2 Nx=10

re1 e1 tail 40
re2 e2 tail 40
itail tail 0 3m
rl1 vcc c1 400
rl2 vcc c2 400

.control
set num_threads=1
op
let vce1 = v(c1) - v(e1i)
let vbe1 = v(b1i) - v(e1i)
let ic1_ma = (3.3 - v(c1)) / 400 * 1000
print vce1 vbe1 ic1_ma
* F (primary) = inoise^2 / (4 k T Rs), T = 27 C = 300.15 K, Rs = 50 ohm
* F (check)   = onoise^2 / onoise_rs^2; f_leads = share of the four lead resistors alone
* the trailing 1 (points per summary) keeps the per-device noise vectors (onoise_rs, onoise_rlb1, ...)
noise v(c1,c2) vrf lin 1 2.4e9 2.4e9 1
set p_r0 = $curplot
let f = inoise_spectrum^2 / (4 * 1.380649e-23 * 300.15 * 50)
let f_chk = (onoise_spectrum / onoise_rs)^2
alterparam rlead=5
reset
noise v(c1,c2) vrf lin 1 2.4e9 2.4e9 1
set p_r5 = $curplot
let f = inoise_spectrum^2 / (4 * 1.380649e-23 * 300.15 * 50)
let f_chk = (onoise_spectrum / onoise_rs)^2
let f_leads = (onoise_rlb1^2 + onoise_rle1^2 + onoise_rlb2^2 + onoise_rle2^2) / onoise_rs^2
setplot const
let f_r0 = {$p_r0}.f
let f_r5 = {$p_r5}.f
let f_chk_r0 = {$p_r0}.f_chk
let f_chk_r5 = {$p_r5}.f_chk
let f_leads_r5 = {$p_r5}.f_leads
* gain from the 50 ohm source to v(c1,c2) at rlead=5 against rlead=0
let gain_change_db = 20 * log10({$p_r5}.onoise_rs / {$p_r0}.onoise_rs)
let nf_db_r0 = 10 * log10(f_r0)
let nf_db_r5 = 10 * log10(f_r5)
let df = f_r5 - f_r0
let df_hand = 0.40
let df_err_pct = 100 * (df - df_hand) / df_hand
print nf_db_r0 nf_db_r5 f_r0 f_r5 df df_hand df_err_pct f_chk_r0 f_chk_r5 f_leads_r5 gain_change_db
.endc
.end
