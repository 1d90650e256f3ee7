* Copmix test input: a chain-format run written by ngspice itself (behavioural sources, known tones)
* differential IF 0.5 V peak at 20 MHz, LO line -40 dBc, frf+flo line -50 dBc, vs = 0.1 V -> cg_db = 20
.param frf=2.45e9 flo=2.43e9 fif={frf-flo}
Bp ifp 0 V = 0.9 + 0.25*cos(2*pi*fif*time) + 0.0025*cos(2*pi*flo*time) + 0.00079057*cos(2*pi*(frf+flo)*time)
Bn ifn 0 V = 0.9 - 0.25*cos(2*pi*fif*time) - 0.0025*cos(2*pi*flo*time) - 0.00079057*cos(2*pi*(frf+flo)*time)
Vdd vdd 0 1.8
Bload vdd 0 I = 10m + 1m*sin(2*pi*flo*time)
Bq1 q1 0 V = 0.5 + 0.1*cos(2*pi*flo*time)
Bq4 q4 0 V = 0.6
Bs1 s1 0 V = 0.3 + 0.1*cos(2*pi*flo*time)
Bs2 s2 0 V = 0.3 - 0.1*cos(2*pi*flo*time)
Bs3 s3 0 V = 0.35
Bs4 s4 0 V = 0.35
Bta ta 0 V = 0.7
Btb tb 0 V = 0.7 - 0.05*cos(2*pi*flo*time)
.tran 25p 260n 0 25p
.control
run
linearize
let idd = -i(vdd)
let vds_q1 = v(q1)
let vds_q4 = v(q4)
let vds_s1 = v(s1)
let vds_s2 = v(s2)
let vds_s3 = v(s3)
let vds_s4 = v(s4)
let vds_ta = v(ta)
let vds_tb = v(tb)
set wr_singlescale
set wr_vecnames
wrdata chain.txt ifp ifn idd vds_q1 vds_q4 vds_s1 vds_s2 vds_s3 vds_s4 vds_ta vds_tb
echo "frf 2.45E+09" > chain.par
echo "flo 2.43E+09" >> chain.par
echo "vs 0.1" >> chain.par
echo "vdd 1.8" >> chain.par
echo "tstart 1.5e-07" >> chain.par
echo "tstop 2.5e-07" >> chain.par
.endc
.end
