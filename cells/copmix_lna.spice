.include copmix_ind.spice
.subckt copmix_lna RF_IN OUT FB VB VDD VSS
XL1 RF_IN g copmix_ind l=1n
XM1 OUT g VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1 as=1 pd=12 ps=12
XR1 OUT VDD VSS sky130_fd_pr__res_high_po_0p35 l=5
.ends
