.subckt copmix_quad SA SB LOP LON IFP IFN VBSW VDD VSS

* LO COUPLING AND GATE BIAS
* 1 pF against about 60 fF of gates loses 0.5 dB of LO swing
XClop GP LOP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XClon GN LON sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* bottom plates face the buffer
* 20 kohm keeps the bias corner near 8 MHz, far below the LO
XRgp VBSW GP VSS sky130_fd_pr__res_high_po w=0.35 l=21
XRgn VBSW GN VSS sky130_fd_pr__res_high_po w=0.35 l=21

* COMMON-SOURCE CAPACITORS
* About 165 fF on each common source. The pair's conversion phase follows its current (0.09 degrees a
* microampere without them), and they roughly halve that slope. More capacitance stops paying, because the
* RF current that it takes then depends on the switches' 1/gm. Bottom plates to VSS.
XCsa SA VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCsb SB VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* SWITCHES
* each pair sits in an isolated p-well tied to its common source
* 40 um: crossing Vgs near 0.63 V at half the tail current keeps VB_SW low. Ten 4 um fingers contacted at
* both ends give R_g near 18 ohm (ten of 183 ohm). With the whole 0.39 mA tail of slow_hot in one switch,
* gm R_g is 0.09.
XM1 IFP GP SA SA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XM2 IFN GN SA SA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XM3 IFN GP SB SB sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XM4 IFP GN SB SB sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* IF LOADS
* R_IF is 1.2 kohm, but the switch drains leave about 930 ohm a side for the differential IF. C_IF of 1.7 pF
* with the 1 pF output load and the drains puts the pole near 62 MHz at tt.
XRifp VDD IFP VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
XRifn VDD IFN VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
XCifp IFP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCifn IFN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends copmix_quad
