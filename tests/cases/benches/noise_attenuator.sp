* noise_attenuator: matched 6.02 dB attenuator and a bare 50 ohm source in the noise bench's sources
* A test deck for benches/noise_post.py, figures nf_static_db, nf_core_db, nf_pad_rise_db.
* No kit model: R and V sources only. Sources vrft/rrft and vrfc/rrfc as in benches/noise.sp.
* top:  50 ohm source, pi attenuator 150 / 37.5 / 150 ohm (voltage ratio 1/2, 50 ohm in and out),
*       load rlt 50 ohm at outt.
* core: 50 ohm source, load rlc 50 ohm at outc; no attenuator.
* load_noisy 0: loads noiseless (noisy=0). IEEE NF: top 6.02 dB, core 0 dB at 290 K;
*               top 10 log10(1 + 3 x T/290) at T.
* load_noisy 1: loads add 4kT/R. top 9.03 dB, core 3.01 dB, rise 6.02 dB at 290 K.
* .temp 16.85 C = 290 K.
.temp 16.85
.param load_noisy=0

* top
vrft rfst 0 dc 0 ac 1
rrft rfst rft 50
rpi1 rft 0 150
rpis rft outt 37.5
rpi2 outt 0 150
rlt outt 0 50 noisy={load_noisy}

* core
vrfc rfsc 0 dc 0 ac 1
rrfc rfsc outc 50
rlc outc 0 50 noisy={load_noisy}

.control
set num_threads=1
set numdgt=15
noise v(outt) vrft lin 1 2.4e9 2.4e9
setplot noise1
wrdata noise_top.txt inoise_spectrum onoise_spectrum
noise v(outc) vrfc lin 1 2.4e9 2.4e9
setplot noise2
wrdata noise_core.txt inoise_spectrum onoise_spectrum
.endc
.end
