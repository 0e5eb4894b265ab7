* load: shunt-peaked load of the cascode, resistive part. R_L (rsil) from X (M2's drain) to P; the
* peaking inductor L_L (ind_q8, l = 2.71 nH) runs from P to VDD at the top level (XLL in brivane.spice).
* Sizing (schematic, whole amplifier, rf fixture at tt): L_L = 2.71 nH with C_X of about 110 fF
* (M2, the output stage and wires) peaks the load near 9 GHz, giving back part of the first stage's
* 1/f roll-off (paper's section IV, eq. 3); the zero R_L/L_L sits at 1.8 GHz, below the plan's
* 5 GHz: a larger R_L lifted the band's bottom but cost headroom and tilted the top down (sweep in
* design-notes).
* Headroom (ss_drop, rsil wcs x1.41 at 105 C): 6 mA * (1.41*30 + 1.88*2.71) = 0.28 V <= 0.45 V.
* Ports: X cascode drain, P tap to L_L, VDD (unused here: L_L is at the top), VSS (rsil substrate bn).
.subckt load X P VDD VSS
* R_L = 30 ohm at 27 C typ: 7 ohm/sq * 20.24/5 + the heads. w = 5 um for 6 mA DC
* (1.2 mA/um); the narrowest width that keeps its body capacitance (about 5 fF at X) small.
XRL  X P VSS rsil w=5u l=10u b=0
* X wiring: M2 drain strap to R_L and to C_c1, about 60 um of wide M5 over substrate (~0.1 fF/um)
* plus via stacks: 10 fF, removed when drawn.
CwX  X VSS 10f
.ends load
