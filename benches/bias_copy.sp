Copmix bias copy against the mixer's common-gate branch, LO at rest

.include ../cells/copmix.spice

* SOURCES
* The LO inputs rest at 0 V behind 50 ohm, so both switches of each pair carry half the current.
Vdd vdd 0 {vdd}
Rrf rf_in 0 50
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
save vdd xdut.xmixer.da xdut.xmixer.db xdut.xbias.cg_drain
op

* CURRENTS FROM THE LOAD DROPS
* Q1 and Q4 each have one R_D segment and the quarter-scale copy has four in series, so the copy ratio
* cancels the resistance and the ratio holds on the drawn core too.
let branch_drop_mv = 1e3 * (v(vdd) - v(xdut.xmixer.da))
let branch_q4_drop_mv = 1e3 * (v(vdd) - v(xdut.xmixer.db))
let copy_drop_mv = 1e3 * (v(vdd) - v(xdut.xbias.cg_drain))
let branch_copy_ratio = branch_drop_mv / copy_drop_mv
let branch_q4_copy_ratio = branch_q4_drop_mv / copy_drop_mv
print branch_copy_ratio branch_q4_copy_ratio branch_drop_mv copy_drop_mv
.endc
.end
