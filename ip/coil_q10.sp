* tafnotch lumped coil, Q 10 at 4 GHz
.subckt coil_q10 A B l=1n
L1 A mid {l}
R1 mid B {6.283185307*4e9*l/10}
.ends coil_q10
