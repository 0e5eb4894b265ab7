* brivane: the top level of the macro. Input ladder (three-section band-pass Chebyshev, pad
* included in its synthesis), the lumped inductors that stay outside the drawn core, the replica's
* source resistor beside Ls, and the core.
* Ports: RFIN, RFOUT (50 ohm, AC-coupled), IREF (50 uA sunk), D3..D0 (trim code), VDD, VSS.
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 VDD VSS
Xlad  RFIN G VB1 VSS ladder
XLs   S VSS  ind_q8 l=0.45n  $ Ls: source degeneration of M1 (first revision value, feasibility run)
XLL   P VDD  ind_q8 l=3.0n   $ L_L: shunt peak of the load (first revision value, feasibility run)
XLx   X Y    ind_q8 l=3.6n   $ L_x: inter-stage series peaking, X to Y (first revision value)
* Replica source resistor: N = 18 times Ls's DC resistance (1.88 ohm/nH x 0.35 nH = 0.66 ohm),
* about 12 ohm, so that the replica's VGS drop matches M1's (rsil, 1 um wide).
XRSR  SR VSS VSS rsil w=2u l=3.1u b=0
Xcore G S X Y P OD RFOUT VB1 SR IREF D3 D2 D1 D0 VDD VSS core
* M1's induced gate noise topped up (noise model only; see igate_fig19.spice)
Xig   G S igate_fig19
.ends brivane
