.include copmix_ind.spice

.subckt copmix_lna RF_IN OUT FB VB VDD VSS

* INPUT
* 20 pF, the least that holds S11 at 0.4 GHz, because its bottom plate loads the input at 2.5 GHz
XCin RF_IN input sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
* 2 nH cancels the capacitive input at 2.5 GHz (gates, Miller and bottom plates, about 0.9 pF)
XLg input gate copmix_ind l=2n
* 11 kohm from the bias line, far above the 50 ohm gate node
XRbias VB gate VSS sky130_fd_pr__res_high_po w=0.35 l=10

* AMPLIFIER
* 74 fingers of 4 um, the replica's finger, at 25 uA/um for 7 mA
XMlna drain gate_poly VSS VSS sky130_fd_pr__nfet_01v8 w=296 l=0.15 nf=74 ad=42.92 as=44.08 pd=317.5 ps=326.0
* current-reuse load, 80 fingers of 4 um, with its gate AC-coupled to the input
XMload drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8
XCpg gate pgate sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
* 31 kohm sets the load's gate to its drain, so the drain sits one Vsg below VDD
XRpg drain pgate VSS sky130_fd_pr__res_high_po w=0.35 l=30

* FEEDBACK
* 330 ohm matches the input to 50 ohm at a voltage gain near 5
XRf gate feedback VSS sky130_fd_pr__res_high_po w=2.85 l=1.65
XCf feedback FB sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4

* OUTPUT
XCc OUT drain sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3

* BOTTOM PLATES
* Each is 2 % of its MIM, two to three times the met3-to-substrate capacitance in the PDK's extraction rules.
* A 10 % bottom plate on C_in alone puts 2 pF across the input and S11 near -4 dB at 2.5 GHz.
Cbp_in input VSS 400f
Cbp_pg pgate VSS 80f
Cbp_f FB VSS 300f
Cbp_c drain VSS 240f

* GATE RESISTANCE
* Estimate for M_LNA with each 4 um finger contacted at both ends: poly at 48.2 ohm/sq gives W/(12L) of it, 107 ohm,
* and one 152 ohm poly contact at each end adds 76 ohm, so 183 ohm a finger and 2.5 ohm for 74 fingers.
* Rounded up to 3 ohm for the high-R corner and the hot end.
Rg_lna gate gate_poly 3

* WIRE LOADS
Cw_input input VSS 10f
Cw_gate gate VSS 20f
Cw_pgate pgate VSS 10f
Cw_drain drain VSS 20f
Cw_feedback feedback VSS 5f
Cw_out OUT VSS 10f
.ends copmix_lna
