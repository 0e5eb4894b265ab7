* ladder: Brivane input network, a three-section band-pass Chebyshev T ladder after "An
* Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless Receivers" (Bevilacqua and
* Niknejad), section IV and Table I, re-synthesised for the revision's 18-cell M1 with:
*   - the drawn RFIN pad block (rfpad: the kit's bond pad and ESD pair, its extracted netlist
*     build/extracted/rfpad_cells.spice, about 115 fF) as a shunt element at the source end,
*   - the amplifier behind it as ngspice simulates it (Ls, M1 with its Cgd through the cascode, the
*     back end at code 8, the kit model's gate noise), which Table I's series-RLC termination
*     does not have: it is why the values differ from Table I,
*   - the VB1 decap (8.45 pF cmim) in series with the L2 || C2 tank, and Q = 8 inductors (ind_q8).
* Centred on the extracted core in the kit's cell form (build/extracted/core_cells.spice) and the drawn
* pad, bounded by the binding rows with margin: values from `python3 -m brivane.ladder_synth --ls 0.55
* --core build/extracted/core_cells.spice --pad build/extracted/rfpad_cells.spice --start
* 0.244,1610,1.893,174,0.909 --no-ripple --s11-max -10 --droop-weight 1.0 --restarts 6 tt ss_hot
* ss_drop ss_cold ff_cold` (L_L 3.6 nH, L_x 3.1 nH, Lf 2.5 nH, Lo 0.9 nH at the top): the band-mean
* NF at the hot corners, less 1 dB of NF per dB of the gain's droop from 6 GHz to the band's least
* value there, with S11 <= -10 dB at every corner (predicted -10.00 to -10.14 dB); the plan's tt rule
* |Gamma| <= 0.25 over 2.94-11.2 GHz is a guide, not a bound (design review Z5).
* The gate's Bode-Fano bound (R 28.4 to 29.1 ohm, Ct 505 to 517 fF fitted as a series R-L-C to the
* amplifier behind the ladder, same run) is |Gamma| >= 0.28 (-11.0 dB) flat over the band for a
* lossless ladder: -10 dB is within it with 1 dB to spare, no more (doc/design-notes.md).
* The VB1 decap is 8.45 pF (one 75 um cmim), not 101 pF: the replica charges it through R_SH when the
* macro wakes (pin EN), and 101 pF took 450 ns; inside the synthesis it is part of the shunt arm
* (R4's concern was a decap left out of it). The previous ladder (L1 0.244 nH, C1 1.61 pF, L2
* 1.893 nH, C2 174 fF, Lg 0.909 nH, centred with 101 pF and the ESD pair with a 50 fF pad estimate)
* reads S11 -9.32 to -9.60 dB with the drawn pads and 8.45 pF (same synthesis, --eval).
* Table I for comparison: L1 1.3 nH, C1 650 fF, L2 1.6 nH, C2 490 fF, Lg + Ls 1.3 nH, Ct 650 fF.
* Ports: RFIN (50 ohm, the pad block outside), G (M1's gate), VB1 (bias from the replica; DC path VB1 ->
* L2 -> Lg -> G carries no current), VSS.
.subckt ladder RFIN G VB1 VSS
XL1  RFIN N1 ind_q8 l=0.257n                 $ series arm: with C1 resonates at 7.7 GHz (synthesis run above)
XC1  N1 N2 cap_cmim w=33.43u l=33.43u        $ C1 = 1.68 pF (1.5 fF/um2 + 0.04 fF/um edge): series arm, also blocks DC at RFIN
XL2  N2 VB1 ind_q8 l=2.050n                  $ shunt tank to VB1 (R4: L2 and C2 on the same node); resonates C2 at 9.0 GHz
XC2  N2 VB1 cap_cmim w=10.06u l=10.06u       $ C2 = 154 fF (synthesis run above)
XLg  N2 G ind_q8 l=0.897n                    $ gate arm; Lg + Ls = 1.45 nH (Ls = 0.55 nH at top)
XCD  VB1 VSS cap_cmim w=75u l=75u             $ VB1 decap 8.45 pF, one cmim of 75 um (the model's largest): see above
.ends ladder
