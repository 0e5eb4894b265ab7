* brivane: the top level of the macro. Input ladder (three-section band-pass Chebyshev, pad
* included in its synthesis), the lumped inductors that stay outside the drawn core, the replica's
* source resistor beside Ls, and the core.
* Ports: RFIN, RFOUT (50 ohm, AC-coupled), IREF (50 uA sunk), D3..D0 (trim code), VDD, VSS.
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 VDD VSS
Xlad  RFIN G VB1 VSS ladder
XLs   S VSS  ind_q8 l=0.35n  $ Ls: source degeneration of M1 (first revision value, feasibility run)
XLL   P VDD  ind_q8 l=3.6n   $ L_L: shunt peak of the load (first revision value, feasibility run)
XLx   X Y    ind_q8 l=4.5n   $ L_x: inter-stage series peaking, X to Y (first revision value)
* Replica source resistor: N = 18 times Ls's DC resistance (1.88 ohm/nH x 0.35 nH = 0.66 ohm),
* 11.85 ohm at 27 C typ (rsil 4 um x 5.5 um: 9.6 ohm of body + 2 x 1.1 ohm of heads), so that the
* replica's source drop matches M1's (4.2 mV at tt). The first cut's 2 x 3.1 um read 15.2 ohm.
* rsil's +3100 ppm/K against ind_q8's temperature-free Rs makes it 1.37 x at ss_drop: about +1 %
* on I(M1) / (18 I(replica)) there (mirror_ratio 1.016, op bench, schematic).
XRSR  SR VSS VSS rsil w=4u l=5.5u b=0
Xcore G S X Y P OD RFOUT VB1 SR IREF D3 D2 D1 D0 VDD VSS core
* Induced gate noise: the kit's PSP model carries it (igate bench: delta 2.55 to 2.64 at the five
* corners, referred to the intrinsic Cgs at the bias point, rising as f^2), so no noise model is
* added beside M1; every NF figure is with the kit model's gate noise.
.ends brivane
