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
* Each pair commutates a class A current, so the input stage's class AB envelope no longer moves the
* pair's current and with it the conversion phase. At L = 2 in strong inversion gm is a quarter of a
* short tail's at the same current and the channel noise under a third. In this kit's noise model a long
* channel carries more noise per gm, so at L = 1 the noise fell by only a factor of 2.1.
* R_g 17 ohm (five fingers of 84 ohm), gm R_g 0.02
XTa SA VBT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XTb SB VBT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* TAIL BIAS REPLICA
* A one-finger copy of Q2 with its gate at IN, and of Q1 on VB_CG so the Q2 copy sits at Q2's drain
* voltage. Its current goes up to the tails by 18/6 in the PMOS mirror and 5 from the replica unit, so
* each tail carries 0.75 times the input branch current. More would take the switches' drains into
* triode at slow_hot through R_IF.
* 20 kohm and 0.2 pF take the RF off the copy's gate, so it sees IN's mean voltage as the old tails did.
* A copy driven by the RF would rectify it and raise the tails with the signal level.
XRq IN copy_g VSS sky130_fd_pr__res_high_po w=0.35 l=21
XCq copy_g VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* One finger of 183 ohm each for XQ2r, XQ1r and XMf (gm R_g 0.07 at most), 84 ohm for XTr (0.02)
XQ2r copy_s copy_g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ1r copy_d VBCG copy_s copy_s sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpd copy_d mirror_g VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMpm VBR mirror_g VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=1 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8
* A diode PMOS would leave the copies no headroom at slow_cold, so the follower lifts copy_d one Vgs
* above the mirror gate.
XMf VDD copy_d mirror_g VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRf mirror_g VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
* 1 pF on the loop's high-impedance node for 70 degrees of phase margin
XCx copy_d VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XTr VBR VBR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL BIAS
* Four 51 kohm segments and 6.3 pF put the corner near 120 kHz, far under the 5 MHz beat of two tones, so
* the replica chain's noise and IN's envelope stay off the tail gates.
XRbt1 VBR bt1 VSS sky130_fd_pr__res_high_po w=0.35 l=52
XRbt2 bt1 bt2 VSS sky130_fd_pr__res_high_po w=0.35 l=52
XRbt3 bt2 bt3 VSS sky130_fd_pr__res_high_po w=0.35 l=52
XRbt4 bt3 VBT VSS sky130_fd_pr__res_high_po w=0.35 l=52
* two halves, one each side of the axis
XCbta VBT VSS sky130_fd_pr__cap_mim_m3_1 w=39.6 l=39.6
XCbtb VBT VSS sky130_fd_pr__cap_mim_m3_1 w=39.6 l=39.6

* IF SERIES RESISTORS
* 1.1 kohm into the 1 pF output load puts a second pole near 140 MHz, which holds the f_RF + f_LO line at
* 0.78 GHz 30 dB under the IF line at 0.4 GHz RF at every corner (slow_cold, with low R, is the least).
* It costs at most 0.21 dB of the 20 MHz line against 257 ohm, most of it the dissipation that the
* resistor adds at the drain node. A longer resistor runs past that, a shorter one under the 30 dB.
XRsp drain_p IFP VSS sky130_fd_pr__res_high_po w=2.85 l=8.5
XRsn drain_n IFN VSS sky130_fd_pr__res_high_po w=2.85 l=8.5
.ends copmix_mixer
