Copmix bias start-up from a 100 us supply ramp, whole chain as the load

* SUPPLY AND TERMINATIONS
* The RF and LO sources are at rest, so each pin sees its 50 ohm source resistance to ground.
Vdd vdd 0 pwl(0 0 100u {vdd})
Rrf rf_in 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50

* DEVICE UNDER TEST
.include ../cells/copmix.spice
Xdut rf_in lo_p lo_n if_p if_n vdd 0 copmix
Cifp if_p 0 1p
Cifn if_n 0 1p

.control
set num_threads=1
save @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] i(vdd) xdut.vb_lna xdut.vb_cg xdut.vb_sw xdut.vb_tail
tran 20n 300u 0 100n

* REFERENCE CURRENT
* The reference is the drain current of the diode Mn1. The final value is taken at the end of the run.
let iref = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
meas tran iref_150 find iref at=150u
meas tran iref_final find iref at=300u
let error = abs(iref / iref_final - 1)
meas tran settle when error=0.02 cross=last

* FINAL STATE
meas tran vb_lna_v find v(xdut.vb_lna) at=300u
meas tran vb_cg_v find v(xdut.vb_cg) at=300u
meas tran vb_sw_v find v(xdut.vb_sw) at=300u
meas tran vb_tail_v find v(xdut.vb_tail) at=300u
meas tran idd_avg avg i(vdd) from=290u to=300u

* FIGURES
* Each line reads a measure, so a failed one leaves an undefined vector and an error, never a number.
let iref_ua = iref_150 * 1e6
let settle_us = settle * 1e6
let idd_ma = -idd_avg * 1e3
echo "iref_ua = $&iref_ua"
echo "settle_us = $&settle_us"
echo "idd_ma = $&idd_ma"
.endc
.end
