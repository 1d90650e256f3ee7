Copmix whole chain, conversion gain at two LO drive levels

.include chain_common.spice

* 1.2 Vpp and 400 mVpp differential at the pins, 0.6 V and 0.2 V peak EMF a side
.param vlo=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set pass = 0
foreach level hi lo
  if $pass > 0
    alterparam vlo=0.2
    reset
  end
  set pass = 1
  tran 5p 250n 0 $&tmax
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
  wrdata lo_{$level}.txt ifp ifn idd vds_q1 vds_q4 vds_s1 vds_s2 vds_s3 vds_s4 vds_ta vds_tb
  echo "frf $&frf" > lo_{$level}.par
  echo "flo $&flo" >> lo_{$level}.par
  echo "vs $&vs" >> lo_{$level}.par
  echo "vdd $&supply" >> lo_{$level}.par
  echo "tstart $&tstart" >> lo_{$level}.par
  echo "tstop $&tstop" >> lo_{$level}.par
end
.endc
.end
