* brivane: the top level of the macro. Input ladder (three-section band-pass Chebyshev, pad
* included in its synthesis), the lumped inductors that stay outside the drawn core, the replica's
* source resistor beside Ls, and the core.
* Ports: RFIN, RFOUT (50 ohm, AC-coupled), IREF (50 uA sunk), D3..D0 (trim code), VDD, VSS.
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 VDD VSS
Xlad  RFIN G VB1 VSS ladder
* Ls 0.55 nH: chosen with the ladder for the least band-mean NF at the hot corners with S11 <=
* -10 dB on the drawn M1 and M2 (brivane/ladder_synth.py; predicted NF at ss_hot 6.00 / 5.59 / 5.63
* / 5.74 dB for Ls 0.45 / 0.55 / 0.65 / 0.75 nH with the first extraction's M1/M2 wiring,
* doc/design-notes.md); the ladder was then re-centred on the whole extracted core at this Ls.
* Re{Zin} at M1's gate sits below the power match (40.7 ohm at 6 GHz, op bench, tt, schematic).
XLs   S VSS  ind_q8 l=0.55n  $ Ls: source degeneration of M1, centred for NF (ladder_synth run)
* L_L 4 nH, L_x 3.5 nH and Lf 2.5 nH: centred on the extracted core (sweeps of the rf bench
* sequence on build/extracted/core.spice, doc/design-notes.md). L_x splits X's capacitance from Y's;
* on its own it lost the band top into the output stage's Miller input (about 150 ohm): Lf in the
* feedback branch raises that input resistance at the band top, so X - L_x - Y peaks there (tilt
* -1.84 dB at tt against -5.5 dB without Lf, extracted). L_L 4 nH: more of the load's peak and
* 0.3 dB less NF at ss_drop than 3.3 nH (sweep); L_x 3.5 nH against 4.5 / 5.5 nH, which tilted the
* hot corners by 2 to 4 dB more (sweep); Lf 2.5 nH rather than 3 nH leaves 0.7 dB less gain ahead
* of the DAC, so the parts trim to codes 5 to 9, where M3's current holds P1dB at the held code
* (-19.6 dBm worst, p1db bench) and the trim steps are 0.3 to 0.55 dB. A stronger load peak (L_L
* 4.4 to 5.6 nH, L_x 2.5 to 3.5 nH) lowers the NF at ss_hot to 4.99 to 5.03 dB but costs S21 at
* ss_drop or P1dB margin (the nf_stretch attempts, doc/design-notes.md): not taken.
XLL   P VDD  ind_q8 l=4n     $ L_L: shunt peak of the load (see above)
XLx   X Y    ind_q8 l=3.5n   $ L_x: inter-stage series peaking, X to Y (see above)
XLf   F GM   ind_q8 l=2.5n   $ Lf: series peaking in the output stage's feedback, core ports F to GM (see above)
* Replica source resistor: N = 18 times Ls's DC resistance (1.88 ohm/nH x 0.55 nH = 1.03 ohm),
* 18.6 ohm at 27 C typ (rsil 4 um x 9.35 um: 16.4 ohm of body + 2 x 1.1 ohm of heads), so that the
* replica's source drop matches M1's. rsil's +3100 ppm/K against ind_q8's temperature-free Rs
* makes it 1.37 x at ss_drop: about +1.5 % on I(M1) / (18 I(replica)) there.
XRSR  SR VSS VSS rsil w=4u l=9.35u b=0
Xcore G S X Y P OD OC F GM VB1 SR IREF D3 D2 D1 D0 VDD VSS core
* Output series inductor Lo from C_c2 (core port RFOUT, net OC) to the RFOUT pin (design review Y4):
* with C(OD) and the pin's capacitance (pad and ESD pair) it makes a pi section that carries the band
* top to 50 ohm (cell form, ESD pair, rf bench: S22 at 10.6 GHz -8.7 dB against -2.7 dB without it).
XLo   OC RFOUT ind_q8 l=0.7n  $ Lo: output pi with C(OD) and the RFOUT pin
* ESD at the RF pins (design review Y3): the kit's 2 kV diode pair (sg13g2_esd.lib, each a
* subcircuit VDD PAD VSS) at RFIN and at RFOUT, where a discharge would otherwise land on C1 and M1's
* gate oxide, or through C_c2 on M3's and the DAC's drains. About 30 + 33 fF at zero bias with 8 and
* 6 ohm in series; reverse-biased in operation (both RF pins sit at 0 V DC: C1 and C_c2 block),
* so they stay in the ladder synthesis's pad element and in the output pi as a shunt C.
XDip  VDD RFIN VSS  diodevdd_2kv  $ RFIN to VDD
XDin  VDD RFIN VSS  diodevss_2kv  $ VSS to RFIN
XDop  VDD RFOUT VSS diodevdd_2kv  $ RFOUT to VDD
XDon  VDD RFOUT VSS diodevss_2kv  $ VSS to RFOUT
* Induced gate noise: the kit's PSP model carries it (igate bench: delta 2.55 to 2.64 at the five
* corners, referred to the intrinsic Cgs at the bias point, rising as f^2), so no noise model is
* added beside M1; every NF figure is with the kit model's gate noise.
.ends brivane
