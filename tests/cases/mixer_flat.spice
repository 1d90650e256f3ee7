* Mixer core as an extraction writes it: one level, numbered devices, coupling capacitances
.subckt copmix_mixer IN LOP LON IFP IFN VBCG VBSW VDD VSS
X1 da VBCG IN IN sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.15
X2 IN IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.15
X3 mb IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.15
X4 db VBCG mb mb sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.15
X5 VDD da VSS sky130_fd_pr__res_high_po_1p41 l=3.9
X6 VDD db VSS sky130_fd_pr__res_high_po_1p41 l=3.9
X7 da sa sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X8 db sb sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X9 sa vbt VSS VSS sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.15
X10 VSS vbt sb VSS sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.15
X11 vbt IN VSS sky130_fd_pr__res_high_po_0p35 l=52
X12 drain_p xquad_gp sa sa sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.15
X13 sa xquad_gn drain_n sa sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.15
X14 drain_n xquad_gp sb sb sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.15
X15 drain_p xquad_gn sb sb sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.15
X16 VBSW xquad_gp VSS sky130_fd_pr__res_high_po_0p35 l=21
X17 VBSW xquad_gn VSS sky130_fd_pr__res_high_po_0p35 l=21
X18 xquad_gp LOP sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X19 xquad_gn LON sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X20 VDD drain_p VSS sky130_fd_pr__res_high_po_1p41 l=3.9
X21 VDD drain_n VSS sky130_fd_pr__res_high_po_1p41 l=3.9
X22 drain_p IFP VSS sky130_fd_pr__res_high_po_2p85 l=1
X23 drain_n IFN VSS sky130_fd_pr__res_high_po_2p85 l=1
X24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=3.1 pd=20.62 as=0 ps=0 w=10 l=0.15
C0 sa drain_p 1.2f
C1 drain_n sb 1.1f
C2 vbt sa 0.8f
C3 da VSS 4f
.ends
