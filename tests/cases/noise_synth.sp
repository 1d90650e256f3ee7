Synthetic noise run, 50 ohm in series after a noiseless 50 ohm source, at 290 K

Vs src 0 dc 0 ac 1
Rs src a 50 noisy=0
Rser a out 50
Xload out 0 load
.subckt load a b
Rbody a b 1meg
.ends load
.temp 16.85

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1e9 1e9
let h_re = real(v(out))
let h_im = imag(v(out))
wrdata synth_ac.txt h_re h_im
noise v(out) vs lin 1 1e9 1e9 1
wrdata synth_noise.txt all
.endc
.end
