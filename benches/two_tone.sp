Copmix whole chain, two tones 5 MHz apart at 2.450 and 2.455 GHz

.include chain_common.spice

* TWO-TONE PLAN
* -42 dBm available a tone is 5.024 mV peak EMF each behind the one 50 ohm source. There the third-order
* lines still rise 3 dB per dB, and near -30 dBm they bend over. IF lines at 20 and 25 MHz, third-order
* lines at 15 and 30 MHz. The 200 ns window after 150 ns holds whole periods of every line.
.param frf=2.45e9
.param frf2=2.455e9
.param vs=5.0238m
.param vs2={vs}
.param tstop=350n
.csparam frf2={frf2}

.control
set num_threads=1
tran 5p $&tstop 0 $&tmax
linearize
let ifp = v(if_p)
let ifn = v(if_n)
let lna = v(xdut.lna_out)
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt ifp ifn lna
echo "f1 $&frf" > two_tone.par
echo "f2 $&frf2" >> two_tone.par
echo "flo $&flo" >> two_tone.par
echo "vs $&vs" >> two_tone.par
echo "tstart $&tstart" >> two_tone.par
echo "tstop $&tstop" >> two_tone.par
.endc
.end
