.subckt copmix_bias VB_LNA VB_CG VB_SW VB_TAIL VDD VSS

* BETA MULTIPLIER
* PMOS unit of two 20 um fingers at L = 1 for 12.5 uA at tt. The large W/L keeps the saturation voltage near
* 0.1 V, which VB_CG and VB_SW need at slow_cold.
XMp1 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XMp2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
* W/L = 20 holds the core near moderate inversion, like the mixer devices, so gm R_B tracks them over corners
XMn1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* K = 4
XMn2 pgate ngate rb VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XRb rb VSS VSS sky130_fd_pr__res_high_po w=2 l=7.3

* START-UP
* The pull-up draws about 2 uA. At 20 um long it falls in a pfet bin with a negative Pclm at ss.
* While ngate is low, kick stays high and Mkick pulls pgate down, which forces current into Mn1.
* Without Mkick the core stays at zero current from a 100 us ramp. Msense must sink the pull-up
* at fast_cold, or Mkick leaks into pgate and raises the reference.
XMpu kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkick pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LNA BIAS
* 100 uA in W = 4, the finger that the LNA device repeats
XMp_lna VB_LNA pgate VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=1 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
XMn_lna VB_LNA VB_LNA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCd_lna VB_LNA VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* COMMON-GATE BIAS
* Quarter-scale copy of Q1 and Q2 on four R_D segments in series, so Q1c sits at Q1's drain-source voltage and
* DIBL lifts both alike. The servo drives VB_CG until Q2c matches a Q2 diode that carries XMp_cg's 105 uA, so
* the mixer branches carry 0.42 mA at tt. Four segments and not one long resistor keep the ratio exact.
XRc1 VDD cg_r1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
XRc2 cg_r1 cg_r2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
XRc3 cg_r2 cg_r3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
XRc4 cg_r3 cg_drain VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
XQ1c cg_drain VB_CG cg_source cg_source sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XQ2c cg_source cg_source VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
Cpw_q1c cg_source VDD 10f
* 18 units. The input stage runs in moderate inversion, where its intercept rises with current density,
* and the intercept is least at -40 C, where the reference is least.
XMp_cg cg_ref pgate VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=1 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8
XQ2ref cg_ref cg_ref VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* COMMON-GATE SERVO
* The inputs sit near 0.7 V, where an NMOS pair keeps its drain headroom at slow_cold. VB_CG comes within 0.1 V
* of VDD at slow_cold, so the PMOS units run in weak inversion and the loop gain falls to 5 there, which still
* holds the ratio within 1 %. VB_CG's 1.9 pF MIM in the mixer is the dominant pole (phase margin 80 degrees or more).
XMsa sv_d cg_ref sv_tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMsb VB_CG cg_source sv_tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMla sv_d sv_d VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMlb VB_CG sv_d VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* one finger of Mn1 for 25 uA
XMst sv_tail ngate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SWITCH BIAS
* Quarter-scale crossing state: Q2 copy, the drop across Rds in place of Q1's drain-source voltage, and a
* diode switch copy at the density of one switch carrying half the branch current
XMp_sw VB_SW pgate VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
XSws VB_SW VB_SW sw_source sw_source sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* A Q1 copy here would have no defined drain voltage, because its current is forced. Rds has the width of R_B,
* so its drop scales with I R_B as Q1's saturation voltage does.
XRds sw_source sw_q2 VSS sky130_fd_pr__res_high_po w=2 l=10.3
XQ2s sw_q2 sw_q2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Cpw_sws sw_source VDD 10f
XCd_sw VB_SW VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* TAIL BIAS
* Fed from VDD through a resistor, not from the mirror, so the LO buffer swing goes as VDD - Vgs. It is then largest
* at fast_cold and least at slow_hot, where the switches have the least drain headroom. A mirrored tail does the
* reverse and gives 1.8 Vpp at the quad gates at slow_hot with a 1.2 Vpp LO, which costs 3 dB of conversion gain.
XRtail VDD VB_TAIL VSS sky130_fd_pr__res_high_po w=1 l=54
XMn_tail VB_TAIL VB_TAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCd_tail VB_TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOADS
Cw_pgate pgate VSS 20f
Cw_ngate ngate VSS 5f
Cw_lna VB_LNA VSS 10f
Cw_cg VB_CG VSS 10f
Cw_sw VB_SW VSS 10f
Cw_tail VB_TAIL VSS 10f
.ends copmix_bias
