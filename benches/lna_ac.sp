LNA input match and gain, loaded by the mixer core, LO at rest

.include ../cells/copmix.spice

* SOURCES
* The LO inputs rest at 0 V behind 50 ohm, so both switches of each pair carry half the current.
Vdd vdd 0 {vdd}
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in 50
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
save v(rf_in) v(xdut.lna_out) v(xdut.xlna.drain)

op
let lna_drain_v = v(xdut.xlna.drain)
print lna_drain_v

* 10 MHz steps put both band edges and the spot frequencies on the grid
ac lin 211 4e8 2.5e9
let s11_db = db(2*v(rf_in) - 1)
let av_db = db(v(xdut.lna_out)/v(rf_in))
meas ac s11_max_db max s11_db
meas ac s11_400mhz_db find s11_db at=4e8
meas ac s11_900mhz_db find s11_db at=9e8
meas ac s11_2450mhz_db find s11_db at=2.45e9
meas ac av_400mhz_db find av_db at=4e8
meas ac av_900mhz_db find av_db at=9e8
meas ac av_2450mhz_db find av_db at=2.45e9
wrdata lna_ac.txt s11_db av_db
.endc
.end
