.control
set num_threads=1
tran 5p $&tstop 0 $&tmax
linearize
let ifp = v(if_p)
let ifn = v(if_n)
let idd = -i(vdd)
let vds_q1 = v(xdut.xmixer.da) - v(xdut.lna_out)
let vds_q4 = v(xdut.xmixer.db) - v(xdut.xmixer.mb)
let vds_s1 = v(xdut.xmixer.drain_p) - v(xdut.xmixer.sa)
let vds_s2 = v(xdut.xmixer.drain_n) - v(xdut.xmixer.sa)
let vds_s3 = v(xdut.xmixer.drain_n) - v(xdut.xmixer.sb)
let vds_s4 = v(xdut.xmixer.drain_p) - v(xdut.xmixer.sb)
let vds_ta = v(xdut.xmixer.sa)
let vds_tb = v(xdut.xmixer.sb)
set wr_singlescale
set wr_vecnames
wrdata chain.txt ifp ifn idd vds_q1 vds_q4 vds_s1 vds_s2 vds_s3 vds_s4 vds_ta vds_tb
echo "frf $&frf" > chain.par
echo "flo $&flo" >> chain.par
echo "vs $&vs" >> chain.par
echo "vdd $&supply" >> chain.par
echo "tstart $&tstart" >> chain.par
echo "tstop $&tstop" >> chain.par
.endc
