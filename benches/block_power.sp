Copmix supply power by block, whole chain at 2.45 GHz with the LO running

* FREQUENCY PLAN
* The chain bench's plan and window, so the total matches its power_mw.
.param frf=2.45e9
.param fif=20e6
.param flo={frf-fif}
.param tmax={1/(80*frf)}
.csparam tmax={tmax}
.csparam supply={vdd}

* SOURCES
* -40 dBm available at RF, 400 mVpp differential LO at the pins
.param vs=6.325m
.param vlo=0.2
Vdd vdd 0 {vdd}
Vrf rf_src 0 dc 0 sin(0 {vs} {frf})
Rrf rf_src rf_in 50
Vlop lo_psrc 0 dc 0 sin(0 {vlo} {flo})
Vlon lo_nsrc 0 dc 0 sin(0 {-vlo} {flo})
Rlop lo_psrc lo_p 50
Rlon lo_nsrc lo_n 50

* BLOCK SUPPLIES
Vdd_lna vdd vdd_lna 0
Vdd_mixer vdd vdd_mixer 0
Vdd_lobuf vdd vdd_lobuf 0
Vdd_bias vdd vdd_bias 0

* CHAIN
* The blocks are wired as in the top-level copmix, each on its own supply branch.
Xlna rf_in lna_out lna_out vb_lna vdd_lna 0 copmix_lna
Xmixer lna_out lo_bp lo_bn if_p if_n vb_cg vb_sw vdd_mixer 0 copmix_mixer
Xlobuf lo_p lo_n lo_bp lo_bn vb_tail vdd_lobuf 0 copmix_lobuf
Xbias vb_lna vb_cg vb_sw vb_tail vdd_bias 0 copmix_bias
Cifp if_p 0 1p
Cifn if_n 0 1p

.save i(vdd) i(vdd_lna) i(vdd_mixer) i(vdd_lobuf) i(vdd_bias)
.control
set num_threads=1
tran 5p 250n 0 $&tmax

* MEAN CURRENTS OVER THE CHAIN WINDOW
meas tran idd_lna avg i(vdd_lna) from=150n to=250n
meas tran idd_mixer avg i(vdd_mixer) from=150n to=250n
meas tran idd_lobuf avg i(vdd_lobuf) from=150n to=250n
meas tran idd_bias avg i(vdd_bias) from=150n to=250n
meas tran idd_total avg i(vdd) from=150n to=250n

let lna_mw = 1000*$&supply*idd_lna
let mixer_mw = 1000*$&supply*idd_mixer
let lobuf_mw = 1000*$&supply*idd_lobuf
let bias_mw = 1000*$&supply*idd_bias
let idd_source = -idd_total
let total_mw = 1000*$&supply*idd_source
print lna_mw mixer_mw lobuf_mw bias_mw total_mw

* Currents in amperes for the datasheet
echo "vdd $&supply" > block_power.par
echo "idd_lna $&idd_lna" >> block_power.par
echo "idd_mixer $&idd_mixer" >> block_power.par
echo "idd_lobuf $&idd_lobuf" >> block_power.par
echo "idd_bias $&idd_bias" >> block_power.par
echo "idd_total $&idd_source" >> block_power.par
.endc
.end
