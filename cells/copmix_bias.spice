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
* Quarter-scale copy of switch, Q1 and Q2 at 62.5 uA. The switch copy takes its gate from VB_SW, so Q1c sits at
* the 0.1 V drain voltage that Q1 had on the switches' common source. Q1 now has its own drain load and more
* Vds, so the mixer branches run about 40 % above the copy's current at tt.
XMp_cg VB_CG pgate VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
XSwc VB_CG VB_SW cg_drain cg_drain sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XQ1c cg_drain VB_CG cg_source cg_source sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XQ2c cg_source cg_source VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Cpw_swc cg_drain VDD 10f
Cpw_q1c cg_source VDD 10f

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
