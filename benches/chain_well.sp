Copmix whole chain with the p-well to deep n-well junction that the extraction leaves out

.include chain_common.spice

* WELL JUNCTIONS
* Magic extracts each isolated p-well over deep n-well as 0.12 fF/um2 of area capacitance and no sidewall,
* while the kit's pw2dn diode has about 0.38 fF/um2 at zero bias plus 0.37 fF/um of sidewall. The kit diode
* stalls the transient, so the difference is added as a fixed capacitor at 1 V reverse, scaled with the
* corner's junction parameter. Areas and perimeters are the drawn p-wells inside the n-well rings, measured
* from build/gds/copmix_mixer.gds: 105.6 um2 and 42.3 um for Q1 (IN) and Q4 (MB), 123.0 um2 and 45.0 um for
* each switch pair (SA, SB). The deep n-wells are tied to VDD.
.param cj_area = {sw_pw_dnw_cj*1e3/1.4018}
.param cj_side = {0.3743*sw_func_pw_dnw_cj/1.2793}
.param c_well_q = {(105.6*(cj_area - 0.12) + 42.3*cj_side)*1e-15}
.param c_well_sw = {(123.0*(cj_area - 0.12) + 45.0*cj_side)*1e-15}
Cwell_in xdut.lna_out vdd {c_well_q}
Cwell_mb xdut.xmixer.mb vdd {c_well_q}
Cwell_sa xdut.xmixer.sa vdd {c_well_sw}
Cwell_sb xdut.xmixer.sb vdd {c_well_sw}

.include chain_control.spice
.end
