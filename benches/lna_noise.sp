LNA noise figure at the micromixer input, LO at rest

.include ../cells/copmix.spice

* SOURCES
* The source resistor is noiseless, and its noise at 290 K is added from the measured gain below,
* because the bench runs at the corner temperature.
* The LO inputs rest at 0 V behind 50 ohm, so both switches of each pair carry half the current.
Vdd vdd 0 {vdd}
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in 50 noisy=0
Vlop lo_psrc 0 0
Vlon lo_nsrc 0 0
Rlop lo_psrc lo_p 50
Rlon lo_nsrc lo_n 50

* DEVICE UNDER TEST
Xdut rf_in lo_p lo_n if_p if_n vdd 0 copmix
Cifp if_p 0 1p
Cifn if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.lna_out) onoise_spectrum onoise_total

* GAIN FROM THE SOURCE EMF
ac lin 211 4e8 2.5e9
let source_psd = 4*1.380649e-23*290*50*mag(v(xdut.lna_out))^2

* NOISE FIGURE OVER THE BAND
noise v(xdut.lna_out) vrf lin 211 4e8 2.5e9
setplot ac1
let nf_db = 10*log10(1 + noise1.onoise_spectrum^2/source_psd)
meas ac nf_max_db max nf_db
meas ac nf_400mhz_db find nf_db at=4e8
meas ac nf_900mhz_db find nf_db at=9e8
meas ac nf_2450mhz_db find nf_db at=2.45e9
wrdata lna_noise.txt nf_db

* CONTRIBUTORS AT 2.45 GHZ
* Shares of the output noise in percent. A zero for R_f would mean silent poly resistor models.
save all
noise v(xdut.lna_out) vrf lin 1 2.45e9 2.45e9 1
setplot noise3
let total = onoise_spectrum^2
let noise_rf_pct = 100*(onoise_r.xdut.xlna.xrf.rbody^2 + onoise_r.xdut.xlna.xrf.rhead^2)/total
let noise_mlna_pct = 100*onoise.m.xdut.xlna.xmlna.msky130_fd_pr__nfet_01v8^2/total
let noise_load_pct = 100*onoise.m.xdut.xlna.xmload.msky130_fd_pr__pfet_01v8^2/total
let noise_lg_pct = 100*onoise_r.xdut.xlna.xlg.r1^2/total
let noise_bias_r_pct = 100*(onoise_r.xdut.xlna.xrbias.rbody^2 + onoise_r.xdut.xlna.xrbias.rhead^2 + onoise_r.xdut.xlna.xrpg.rbody^2 + onoise_r.xdut.xlna.xrpg.rhead^2)/total
let noise_rg_pct = 100*onoise_r.xdut.xlna.rg_lna^2/total
let noise_rest_pct = 100 - noise_rf_pct - noise_mlna_pct - noise_load_pct - noise_lg_pct - noise_bias_r_pct - noise_rg_pct
print noise_rf_pct noise_mlna_pct noise_load_pct noise_lg_pct noise_bias_r_pct noise_rg_pct noise_rest_pct
.endc
.end
