* Lumped inductor outside the drawn core, Q = 8 at 2.45 GHz.
* The terminal capacitance returns to the global node 0 because the cell has no ground port.
.subckt copmix_ind A B l=1n
.param rs={2*3.14159265*2.45e9*l/8} cend={20f*l/1n}

L1 A mid {l}
R1 mid B {rs}

C_a A 0 {cend}
C_b B 0 {cend}
.ends copmix_ind
