.include copmix_micromixer.spice
.include copmix_quad.spice

.subckt copmix_mixer IN LOP LON IFP IFN VBCG VBSW VDD VSS
Xin IN DA DB MB VBCG VDD VSS copmix_micromixer
Xquad SA SB LOP LON drain_p drain_n VBSW VDD VSS copmix_quad

* RF COUPLING
* top plates on the drains, so the bottom plates sit on the low-impedance common sources
* 0.81 pF against the 1.2 kohm drain loads puts the high-pass corner near 160 MHz, so little of the class AB
* stage's 5 MHz envelope current reaches the switch pairs. At slow_cold it costs 1.2 dB of gain at 0.4 GHz and
* under 0.1 dB at 2.45 GHz.
XCca DA SA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCcb DB SB sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* TAILS
* Each pair commutates a class A current from a copy of Q2 with its gate at IN's DC level, so the input
* stage's class AB envelope no longer moves the pair's current and with it the conversion phase.
* Six fingers, three quarters of Q2, so the IF loads drop less. With eight, the switches go into triode at the
* 1.2 Vpp LO at slow_hot (3.9 dB of gain lost). With four, IIP3 at fast_cold falls under -14 dBm.
XTa SA VBT VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XTb SB VBT VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* TAIL BIAS
* Four 51 kohm segments and 6.3 pF put the corner near 120 kHz, far under the 5 MHz beat of two tones, so
* IN's envelope no longer moves the tail gates.
XRbt1 IN bt1 VSS sky130_fd_pr__res_high_po w=0.35 l=52
XRbt2 bt1 bt2 VSS sky130_fd_pr__res_high_po w=0.35 l=52
XRbt3 bt2 bt3 VSS sky130_fd_pr__res_high_po w=0.35 l=52
XRbt4 bt3 VBT VSS sky130_fd_pr__res_high_po w=0.35 l=52
* two halves, one each side of the axis
XCbta VBT VSS sky130_fd_pr__cap_mim_m3_1 w=39.6 l=39.6
XCbtb VBT VSS sky130_fd_pr__cap_mim_m3_1 w=39.6 l=39.6

* IF SERIES RESISTORS
* 257 ohm into the 1 pF output load adds a pole near 620 MHz, which takes the LO line at the IF down by
* about 8 dB and leaves the 20 MHz line alone.
XRsp drain_p IFP VSS sky130_fd_pr__res_high_po w=2.85 l=1.0
XRsn drain_n IFN VSS sky130_fd_pr__res_high_po w=2.85 l=1.0
.ends copmix_mixer
