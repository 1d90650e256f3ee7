* Mixer core as the schematic writes it: the input stage and the quad are subcircuits
.subckt stage IN OUTA OUTB MB VBCG VDD VSS
XQ1 OUTA VBCG IN IN sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
XQ2 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
XQ3 MB IN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
XQ4 OUTB VBCG MB MB sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
XRda VDD OUTA VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
XRdb VDD OUTB VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
.ends stage

.subckt quad SA SB LOP LON IFP IFN VBSW VDD VSS
XClop GP LOP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XClon GN LON sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRgp VBSW GP VSS sky130_fd_pr__res_high_po w=0.35 l=21
XRgn VBSW GN VSS sky130_fd_pr__res_high_po w=0.35 l=21
XM1 IFP GP SA SA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
XM2 IFN GN SA SA sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
XM3 IFN GP SB SB sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
XM4 IFP GN SB SB sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
XRifp VDD IFP VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
XRifn VDD IFN VSS sky130_fd_pr__res_high_po w=1.41 l=3.9
.ends quad

.subckt copmix_mixer IN LOP LON IFP IFN VBCG VBSW VDD VSS
Xin IN DA DB MB VBCG VDD VSS stage
Xquad SA SB LOP LON drain_p drain_n VBSW VDD VSS quad
XCca DA SA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCcb DB SB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XTa SA VBT VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6
XTb SB VBT VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6
XRbt IN VBT VSS sky130_fd_pr__res_high_po w=0.35
+ l=52
XRsp drain_p IFP VSS sky130_fd_pr__res_high_po w=2.85 l=1.0
XRsn drain_n IFN VSS sky130_fd_pr__res_high_po w=2.85 l=1.0
.ends copmix_mixer
