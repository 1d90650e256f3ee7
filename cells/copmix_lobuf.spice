.subckt copmix_lobuf LOP LON OUTP OUTN VBT VDD VSS

* INPUT COUPLING
* 5 pF is 13 ohm at 2.43 GHz against the 50 ohm termination. Bottom plates face the pins, 2 % of the MIM value as everywhere.
XCinp gp LOP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCinn gn LON sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Cbp_inp LOP VSS 100f
Cbp_inn LON VSS 100f

* TERMINATION
XRtp gp vcm VSS sky130_fd_pr__res_high_po w=20 l=1.82
XRtn gn vcm VSS sky130_fd_pr__res_high_po w=20 l=1.82

* INPUT COMMON MODE
* A diode in the divider raises the common mode with the threshold, which holds the tail above 0.3 V at slow_cold
XRcm_top VDD vcm VSS sky130_fd_pr__res_high_po w=1 l=50
XMcm vcm vcm cm_source VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRcm_bottom cm_source VSS VSS sky130_fd_pr__res_high_po w=1 l=23
XCcm vcm VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* DIFFERENTIAL PAIR
* Isolated p-well tied to the tail, so the pair carries no body effect. L = 0.18 halves gds against L = 0.15,
* which is worth more gain than the extra gate area costs.
XM1 OUTN gp tail tail sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XM2 OUTP gn tail tail sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
* p-well to deep n-well junction, a plain capacitor because the kit diode stalls the transient
Cpw_tail tail VDD 120f

* LOADS
* about 400 ohm, with the output capacitance a pole near 2.5 GHz
XRlp VDD OUTP VSS sky130_fd_pr__res_high_po w=5 l=5
XRln VDD OUTN VSS sky130_fd_pr__res_high_po w=5 l=5

* TAIL
* 50 copies of the tail bias unit (W = 4, L = 0.5)
XMt tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08
XCvbt VBT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOADS
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
Cw_gp gp VSS 5f
Cw_gn gn VSS 5f
Cw_tail tail VSS 5f
Cw_vbt VBT VSS 5f
.ends copmix_lobuf
