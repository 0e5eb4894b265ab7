* brivane: the top level of the macro. Input ladder (three-section band-pass Chebyshev, pad
* included in its synthesis), the lumped inductors that stay outside the drawn core, the replica's
* source resistor beside Ls, and the core.
* Ports: RFIN, RFOUT (50 ohm, AC-coupled, drawn pads), IREF (50 uA sunk; tied to VDD in standby), D3..D0 (trim
* code), EN (1 = on, 0 = standby), VDD, VSS.
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 EN VDD VSS
Xlad  RFIN G VB1 VSS ladder
* Ls 0.55 nH: chosen with the ladder for the least band-mean NF at the hot corners with S11 <=
* -10 dB on the drawn M1 and M2 (brivane/ladder_synth.py); on the cell form Ls 0.7 / 0.85 nH, each
* with its ladder at S11 <= -10 dB, predicted NF 5.80 / 6.17 dB at ss_hot against 5.32 dB (synthesis,
* before the DAC's fold), and Ls 0.45 nH reached 5.11 dB only with S11 -9.0 dB and S22 -9.7 dB
* (rf bench sweep; doc/design-notes.md). The ladder is re-centred on the cell form at this Ls.
* Re{Zin} at M1's gate sits below the power match (40.7 ohm at 6 GHz, op bench, tt, schematic).
XLs   S VSS  ind_q8 l=0.55n  $ Ls: source degeneration of M1, centred for NF (ladder_synth run)
* L_L 3.6 nH, L_x 3.1 nH, Lf 2.5 nH and Lo 0.9 nH: centred on the extracted core in the kit's cell
* form with the ESD pairs (rf bench at the five corners on build/extracted/core_cells.spice, scratch
* copies of this file; doc/design-notes.md). L_x splits X's capacitance from Y's; Lf in the feedback
* branch raises the output stage's input resistance at the band top, so X - L_x - Y peaks there.
* On the cell form the band top fell at ss_drop (S21 least 4.36 dB with L_L 4 nH, L_x 3.5 nH, Lo
* 0.7 nH, after the DAC's fold put 29 fF more on GM): L_L 3.6 nH (+0.36 dB there, NF +0.07 dB at
* ss_hot) and L_x 3.1 nH (3.0 nH: +0.1 dB more, S22 0.2 dB worse) lift it to 5.72 dB; Lf 2.2 nH
* improved S22 by 0.1 dB but cost 0.3 dB of S21 at ss_drop and landed the slow part at code 9.
XLL   P VDD  ind_q8 l=3.6n     $ L_L: shunt peak of the load (see above)
XLx   X Y    ind_q8 l=3.1n   $ L_x: inter-stage series peaking, X to Y (see above)
XLf   F GM   ind_q8 l=2.5n   $ Lf: series peaking in the output stage's feedback, core ports F to GM (see above)
* Replica source resistor: N = 18 times Ls's DC resistance (1.88 ohm/nH x 0.55 nH = 1.03 ohm),
* 18.6 ohm at 27 C typ (rsil 4 um x 9.35 um: 16.4 ohm of body + 2 x 1.1 ohm of heads), so that the
* replica's source drop matches M1's. rsil's +3100 ppm/K against ind_q8's temperature-free Rs
* makes it 1.37 x at ss_drop: about +1.5 % on I(M1) / (18 I(replica)) there.
XRSR  SR VSS VSS rsil w=4u l=9.35u b=0
Xcore G S X Y P OD OC F GM VB1 SR IREF D3 D2 D1 D0 EN VDD VSS core
* Output series inductor Lo from C_c2 (core port RFOUT, net OC) to the RFOUT pin (design review Y4):
* with C(OD) and the pin's capacitance (pad and ESD pair) it makes a pi section that carries the band
* top to 50 ohm. On the cell form with the ESD pair, S22 at 10.6 GHz read -2.7 dB without it and
* -8.7 dB with 0.7 nH (old layout); on the folded DAC's OD (162 fF of wiring), with L_x 3.0 nH, 0.8 /
* 0.9 / 1.0 nH gave S22 worst -9.0 / -9.9 / -9.5 dB at ss_drop (rf bench sweep): 0.9 nH.
XLo   OC RFOUT ind_q8 l=0.9n  $ Lo: output pi with C(OD) and the RFOUT pin
* The RF pins (design review Y3): the drawn pad block rfpad at RFIN and at RFOUT (circuits/rfpad.spice,
* layout/rfpad.py): the kit's bond pad and its 2 kV ESD diode pair (diodevdd_2kv to VDD, diodevss_2kv
* from VSS), where a discharge would otherwise land on C1 and M1's gate oxide, or through C_c2 on M3's
* and the DAC's drains. Each pin reads 112 to 119 fF at 6 GHz with 0.8 ohm in series (padcap bench on
* the block's extracted netlist, signoff/rfpad.toml), pad, wiring and junctions; reverse-biased in
* operation (both RF pins sit at 0 V DC: C1 and C_c2 block), so each stays in the ladder synthesis's
* pad element (--pad) and in the output pi as a shunt C.
XPin  RFIN VDD VSS  rfpad  $ RFIN's pad and ESD pair
XPout RFOUT VDD VSS rfpad  $ RFOUT's pad and ESD pair
* Induced gate noise: the kit's PSP model carries it (igate bench: delta 2.55 to 2.64 at the five
* corners, referred to the intrinsic Cgs at the bias point, rising as f^2), so no noise model is
* added beside M1; every NF figure is with the kit model's gate noise.
.ends brivane
