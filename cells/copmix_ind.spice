.subckt copmix_ind A B l=1n
.param rs={2*3.14159265*2.45e9*l/8} cend={20f*l/1n}

* SERIES BRANCH
* rs gives Q = 8 at 2.45 GHz
L1 A mid {l}
R1 mid B {rs}

* TERMINAL CAPACITANCE
* 20 fF per nH at each end. The cell has no ground port, so these return to the global node 0.
C_a A 0 {cend}
C_b B 0 {cend}
.ends copmix_ind
