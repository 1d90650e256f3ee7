.subckt copmix RF_IN LO_P LO_N IF_P IF_N VDD VSS
Xlna RF_IN lna_out lna_out vb_lna VDD VSS copmix_lna
Xmixer lna_out lo_bp lo_bn IF_P IF_N vb_cg vb_sw VDD VSS copmix_mixer
Xlobuf LO_P LO_N lo_bp lo_bn vb_tail VDD VSS copmix_lobuf
Xbias vb_lna vb_cg vb_sw vb_tail VDD VSS copmix_bias
.ends copmix
