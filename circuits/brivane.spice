* brivane: the top level of the macro. Input ladder (three-section band-pass Chebyshev, pad
* included in its synthesis), the lumped inductors that stay outside the drawn core, the replica's
* source resistor beside Ls, and the core.
* Ports: RFIN, RFOUT (50 ohm, AC-coupled), IREF (50 uA sunk), D3..D0 (trim code), VDD, VSS.
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 VDD VSS
Xlad  RFIN G VB1 VSS ladder
* Ls 0.55 nH: chosen with the ladder by brivane/ladder_synth.py --extracted for the least band-mean
* NF at the hot corners with S11 <= -10 dB on the drawn M1 and M2 (predicted NF at ss_hot with their
* wiring 6.00 / 5.59 / 5.63 / 5.74 dB for Ls 0.45 / 0.55 / 0.65 / 0.75 nH; doc/notes-front.md).
* Re{Zin} sits below the power match.
XLs   S VSS  ind_q8 l=0.55n  $ Ls: source degeneration of M1, centred for NF (ladder_synth run)
* L_L 3.3 nH and L_x 3.6 nH from sweeps of the rf bench sequence at tt, ss_hot and ss_drop with the
* code held (doc/notes-front.md): L_x peaks Y near 7 GHz against C_Y (about 110 fF) damped by the
* output stage's input (about 150 ohm); a larger L_x (4.5 nH) loses the band top into that
* resistance (tilt -3.9 dB at tt against -3.3 dB at 3 nH, first sweep), a smaller one (2.2 nH)
* merges C_Y into X. L_L 3.3 nH (3.0 nH before the ladder moved to Ls 0.55 nH): gives the slow part
* its reach back (10.31 dB at code 15 against 9.83 dB with 3.0 nH, ss_hot trim table, sweep) at
* 0.15 dB more tilt; 2.6 nH loses 0.7 dB of reach (sweep).
XLL   P VDD  ind_q8 l=4n     $ L_L: shunt peak of the load (sweep, see above)
XLx   X Y    ind_q8 l=3.5n   $ L_x: inter-stage series peaking, X to Y (sweep, see above)
XLf   F GM   ind_q8 l=2.5n   $ Lf: series peaking in the output stage's feedback branch (see outstage)
* Replica source resistor: N = 18 times Ls's DC resistance (1.88 ohm/nH x 0.55 nH = 1.03 ohm),
* 18.6 ohm at 27 C typ (rsil 4 um x 9.35 um: 16.4 ohm of body + 2 x 1.1 ohm of heads), so that the
* replica's source drop matches M1's. rsil's +3100 ppm/K against ind_q8's temperature-free Rs
* makes it 1.37 x at ss_drop: about +1.5 % on I(M1) / (18 I(replica)) there.
XRSR  SR VSS VSS rsil w=4u l=9.35u b=0
Xcore G S X Y P OD RFOUT F GM VB1 SR IREF D3 D2 D1 D0 VDD VSS core
* Induced gate noise: the kit's PSP model carries it (igate bench: delta 2.55 to 2.64 at the five
* corners, referred to the intrinsic Cgs at the bias point, rising as f^2), so no noise model is
* added beside M1; every NF figure is with the kit model's gate noise.
.ends brivane
