* ind_q8: lumped model of an on-chip spiral with Q = 8.0 at 3.1 and 10.6 GHz.
.subckt ind_q8 A B l=1n
.param rs_ohm={1.88*l/1n} rp_ohm={689*l/1n}
L1 A M {l}
R1 M B {rs_ohm}
R2 A B {rp_ohm}
.ends ind_q8
