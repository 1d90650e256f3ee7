.include copmix_micromixer.spice
.include copmix_quad.spice

.subckt copmix_mixer IN LOP LON IFP IFN VBCG VBSW VDD VSS
Xin IN SA SB MB VBCG VDD VSS copmix_micromixer
Xquad SA SB LOP LON drain_p drain_n VBSW VDD VSS copmix_quad

* IF SERIES RESISTORS
* 257 ohm into the 1 pF output load adds a pole near 620 MHz, which takes the LO line at the IF down by
* about 8 dB and leaves the 20 MHz line alone. That margin on IF cleanliness pays for the gain cut at the LNA.
XRsp drain_p IFP VSS sky130_fd_pr__res_high_po w=2.85 l=1.0
XRsn drain_n IFN VSS sky130_fd_pr__res_high_po w=2.85 l=1.0
.ends copmix_mixer
