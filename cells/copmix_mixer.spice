.include copmix_micromixer.spice
.include copmix_quad.spice

.subckt copmix_mixer IN LOP LON IFP IFN VBCG VBSW VDD VSS
Xin IN SA SB MB VBCG VDD VSS copmix_micromixer
Xquad SA SB LOP LON IFP IFN VBSW VDD VSS copmix_quad
.ends copmix_mixer
