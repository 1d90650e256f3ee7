Copmix IF pole, differential impedance at the IF outputs with the LO at rest

Vdd vdd 0 {vdd}
Rrf rf_in 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50

.include ../cells/copmix.spice
Xdut rf_in lo_p lo_n if_p if_n vdd 0 copmix
Cifp if_p 0 1p
Cifn if_n 0 1p

* balanced test current into the IF outputs
Iifp 0 if_p dc 0 ac 1
Iifn 0 if_n dc 0 ac -1

.control
set num_threads=1
save if_p if_n
ac dec 200 1e6 1e9
let z = abs(v(if_p) - v(if_n))/2
meas ac z_low find z at=1e6
let z_norm = z/z_low
meas ac f_pole when z_norm=0.7071
let z_if_ohm = z_low
let if_pole_mhz = f_pole/1e6
echo "z_if_ohm = $&z_if_ohm"
echo "if_pole_mhz = $&if_pole_mhz"
.endc
.end
