.include copmix_micromixer.spice
.include copmix_quad.spice

.subckt copmix_mixer IN LOP LON IFP IFN VBCG VBSW VDD VSS
Xin IN DA DB MB VBCG VDD VSS copmix_micromixer
Xquad DA DB LOP LON drain_p drain_n VBSW VBT VDD VSS copmix_quad

* TAIL BIAS
* 50 kohm and 3.2 pF put the corner near 1 MHz, under the 5 MHz beat of two tones
XRbt IN VBT VSS sky130_fd_pr__res_high_po w=0.35 l=52
XCbt VBT VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* IF SERIES RESISTORS
* 257 ohm into the 1 pF output load adds a pole near 620 MHz, which takes the LO line at the IF down by
* about 8 dB and leaves the 20 MHz line alone.
XRsp drain_p IFP VSS sky130_fd_pr__res_high_po w=2.85 l=1.0
XRsn drain_n IFN VSS sky130_fd_pr__res_high_po w=2.85 l=1.0
.ends copmix_mixer
