.subckt copmix_micromixer IN OUTA OUTB MB VBCG VDD VSS

* COMMON-GATE BRANCH
* Q1 and Q4 sit in isolated p-wells with the body tied to the source, so VB_CG carries no body effect
* The bias copy runs a quarter-scale Q1 and Q2 at Q1's drain voltage, so the branch carries four times the
* copy's 105 uA at tt and tracks it within 1 % at every corner.
* R_g 9 ohm (20 fingers of 183 ohm), gm R_g 0.07 at slow_hot
XQ1 OUTA VBCG IN IN sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* MIRROR BRANCH
* R_g 9 ohm each, gm R_g 0.07 at slow_hot
XQ2 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XQ3 MB IN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* Q4 copies Q1 on VBCG, so Q3's drain sits at Q2's drain voltage and the branch currents match.
* R_g 9 ohm, gm R_g 0.07 at slow_hot.
XQ4 OUTB VBCG MB MB sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* DRAIN LOADS
* 1.2 kohm, like R_IF. At the branch current Q1's drain rests about 0.5 V under VDD, clear of the switches'
* common source, and the load stays far above the quad's input behind the coupling capacitor.
XRda VDD OUTA VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
XRdb VDD OUTB VSS sky130_fd_pr__res_high_po w=1.41 l=3.9

* GATE DECOUPLING
* Q1 and Q4 are common-gate devices, so their gates need an RF ground near them
XCcg VBCG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends copmix_micromixer
