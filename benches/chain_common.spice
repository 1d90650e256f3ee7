* FREQUENCY PLAN
* Low-side LO. The window from 150 ns to 250 ns holds whole periods of RF, LO and IF
* at 0.4, 0.9, 2.45 and 3 GHz, so the FFT needs no window function.
.param frf=2.45e9
.param fif=20e6
.param flo={frf-fif}
.param tstart=150n
.param tstop=250n
.param tmax={1/(80*frf)}
.csparam frf={frf}
.csparam tmax={tmax}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam supply={vdd}

* SOURCES
* -40 dBm available from 50 ohm is 6.325 mV peak EMF, so 3.162 mV at a matched input.
.param vs=6.325m
.csparam vs={vs}
* 400 mVpp differential at the pins needs 0.2 V peak EMF a side behind 50 ohm.
.param vlo=0.2
Vdd vdd 0 {vdd}
* A second tone in series with the first, silent unless the deck sets vs2
.param vs2=0
.param frf2={frf}
Vrf rf_src rf_tone2 dc 0 sin(0 {vs} {frf})
Vrf2 rf_tone2 0 dc 0 sin(0 {vs2} {frf2})
Rrf rf_src rf_in 50
Vlop lo_psrc 0 dc 0 sin(0 {vlo} {flo})
Vlon lo_nsrc 0 dc 0 sin(0 {-vlo} {flo})
Rlop lo_psrc lo_p 50
Rlon lo_nsrc lo_n 50

* DEVICE UNDER TEST
.include ../cells/copmix.spice
Xdut rf_in lo_p lo_n if_p if_n vdd 0 copmix
Cifp if_p 0 1p
Cifn if_n 0 1p

* The switch drains sit before the IF series resistors, so their Vds is read there.
.save v(if_p) v(if_n) i(vdd) v(xdut.lna_out) v(xdut.xmixer.da) v(xdut.xmixer.db) v(xdut.xmixer.mb)
+ v(xdut.xmixer.sa) v(xdut.xmixer.sb) v(xdut.xmixer.drain_p) v(xdut.xmixer.drain_n)
