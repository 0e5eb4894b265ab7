* load: shunt-peaked load of the cascode, resistive part. R_L (rsil) from X (M2's drain) to P; the
* peaking inductor L_L (ind_q8, l = 3.6 nH) runs from P to VDD at the top level (XLL in
* brivane.spice), and L_x (3.1 nH, XLx) from X to the output stage's input Y.
* Sizing (schematic, sweeps of the rf bench sequence at tt, ss_hot and ss_drop with the code held,
* doc/design-notes.md): X is loaded by the output stage through L_x (about 150 ohm at Y), so the
* load's real part is mostly that stage's input, not R_L. A small R_L keeps L_L's Q: R_L 16 ohm
* against 30 ohm gave 0.4 dB less band-mean NF at ss_hot and 0.3 dB more of the slow part's reach
* (5.54 / 10.63 dB against 5.60 / 10.42 dB, ss_hot sweeps); 47 ohm tilted the band by 1 dB more.
* The zero R_L/L_L sits at 0.8 GHz, far below the plan's 5 GHz, for that reason.
* Headroom (ss_drop, rsil wcs x1.41 at 105 C): 5.97 mA * (1.41*15.7 + 1.88*4.0) = 0.18 V <= 0.45 V;
* V(X) = 0.90 V at code 8 (op bench, ss_drop, schematic).
* C_X = 122 / 120 fF at 6 / 10.6 GHz (M2's drain and R_L; op bench, tt, schematic), plus 93 fF
* of drawn wiring (most of it inside M2's RF cells), over the 100 fF budget: see lna_in (M2).
* Ports: X cascode drain, P tap to L_L, VDD (unused here: L_L is at the top), VSS (rsil substrate bn).
.subckt load X P VDD VSS
* R_L = 15.7 ohm at 27 C typ (7 ohm/sq * 19/9 + the heads; G_X 64 mS with M2, scratch AC drive).
* w = 9 um: each head is one contact bar across the width, and the kit allows 0.3 mA a contact; M1's
* 7.05 mA at ff_cold needs 24 contacts, which a 9 um head holds (a 5 um one held 14, 4.2 mA:
* layout/density.py). l = 19 um keeps R_L at 15.7 ohm (ngspice op at 27 C: 15.745 ohm, as 5u x 10u).
XRL  X P VSS rsil w=9u l=19u b=0
.ends load
