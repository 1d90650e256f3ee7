* Copmix test input: a loop-format file written by ngspice itself
* T = 4 / (1 + s/p)^3, p = 2 pi 1 MHz: phase -180 deg at sqrt(3) MHz where |T| = 1/2, so gain_margin_db = 6.0206
Vin in 0 dc 0 ac 1
E0 a0 0 in 0 4
R1 a0 b1 1k
C1 b1 0 159.15494p
E1 a1 0 b1 0 1
R2 a1 b2 1k
C2 b2 0 159.15494p
E2 a2 0 b2 0 1
R3 a2 b3 1k
C3 b3 0 159.15494p
.ac dec 50 1e3 1e10
.control
run
set wr_singlescale
set wr_vecnames
let t_re = real(v(b3))
let t_im = imag(v(b3))
wrdata loop_50ohm.txt t_re t_im
* open input state: 1.5 T, so |T| = 3/4 at the phase crossing and gain_margin_db = 2.4988
let t_re = 1.5*real(v(b3))
let t_im = 1.5*imag(v(b3))
wrdata loop_open.txt t_re t_im
.endc
.end
