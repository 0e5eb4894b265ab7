* ind_q8: lumped model of an on-chip spiral inductor, Q = 8.0 at 3.1 and 10.6 GHz and 9.57 at the
* geometric mean 5.73 GHz (Q >= 8 across the band, as the reference's spirals). Not a kit device;
* it stays outside the drawn core. No self-resonance is modelled. Both resistors make noise.
* Q of L with series Rs, the pair shunted by Rp: 1/Q = Rs/(wL) + wL/Rp. Q = 8 at w1 = 2*pi*3.1 GHz
* and w2 = 2*pi*10.6 GHz gives Rs/L = w1*w2/(8*(w1 + w2)) and Rp/L = 8*(w1 + w2), i.e.
* Rs = 1.88 ohm/nH and Rp = 689 ohm/nH; the DC resistance is Rs (design review R12). Checked by
* tests/test_measure.py (Q 8.0, 9.57, 8.0 from an ngspice AC run).
* Ports: A, B. Parameter l: inductance.
.subckt ind_q8 A B l=1n
.param rs_ohm={1.88*l/1n} rp_ohm={689*l/1n}
L1 A M {l}              $ the inductance
R1 M B {rs_ohm}         $ series loss, 1.88 ohm/nH: sets Q at the band bottom and the DC drop
R2 A B {rp_ohm}         $ shunt loss, 689 ohm/nH: sets Q at the band top
.ends ind_q8
