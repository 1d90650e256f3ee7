LNA feedback loop gain by double injection at the FB port, 50 ohm source and open input

* SOURCES
* rsrc is the RF source resistance. The open input (an unplugged antenna) is 1 Gohm, which keeps
* the DC level of RF_IN defined and raises the loop gain to about the LNA's voltage gain.
.param rsrc=50
Vdd vdd 0 {vdd}
Vrf rf_src 0 dc 0 ac 0
Rrf rf_src rf_in {rsrc}
Vlop lo_psrc 0 0
Vlon lo_nsrc 0 0
Rlop lo_psrc lo_p 50
Rlon lo_nsrc lo_n 50

* CHAIN WITH THE FEEDBACK OPENED
* Vinj has its positive end on the feedback side and Iinj drives the amplifier side of the break.
Xlna rf_in lna_out fb vb_lna vdd 0 copmix_lna
Vinj fb lna_out dc 0 ac 1
Iinj 0 lna_out dc 0 ac 0
Xmixer lna_out lo_bp lo_bn if_p if_n vb_cg vb_sw vdd 0 copmix_mixer
Xlobuf lo_p lo_n lo_bp lo_bn vb_tail vdd 0 copmix_lobuf
Xbias vb_lna vb_cg vb_sw vb_tail vdd 0 copmix_bias
Cifp if_p 0 1p
Cifn if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb) v(lna_out) i(vinj)

* 50 OHM SOURCE
ac dec 50 1e3 3e10
let tv = -v(lna_out)/v(fb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1e3 3e10
let i_feedback = -i(vinj)
let ti = (1 - i_feedback)/i_feedback
* Closed loop goes as 1/(1 + T).
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_50ohm.txt t_re t_im

* OPEN INPUT
* reset puts both injection sources back to their netlist values.
alterparam rsrc=1e9
reset
ac dec 50 1e3 3e10
let tv = -v(lna_out)/v(fb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1e3 3e10
let i_feedback = -i(vinj)
let ti = (1 - i_feedback)/i_feedback
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_open.txt t_re t_im
.endc
.end
