* ladder: Brivane input network, a three-section band-pass Chebyshev T ladder after "An
* Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless Receivers" (Bevilacqua and
* Niknejad), section IV and Table I, re-synthesised for the revision's 18-cell M1 with:
*   - the 50 fF RFIN pad (bench Cpad) and the kit's ESD pair as a shunt element at the source end,
*   - the amplifier behind it as ngspice simulates it (Ls, M1 with its Cgd through the cascode, the
*     back end at code 8, the kit model's gate noise), which Table I's series-RLC termination
*     does not have: it is why the values differ from Table I,
*   - the VB1 decap (101 pF cmim) in series with the L2 || C2 tank, and Q = 8 inductors (ind_q8).
* Centred on the extracted core in the kit's cell form (build/extracted/core_cells.spice), with the
* kit's ESD pair at RFIN in the pad element, bounded by the binding rows with margin: values from
* `python3 -m brivane.ladder_synth --ls 0.55 --core build/extracted/core_cells.spice --start
* 0.168,1900,1.951,180,0.907 --no-ripple --s11-max -10.0 --droop-weight 1.0 --restarts 6 tt ss_hot
* ss_drop ss_cold ff_cold` (L_L 3.6 nH, L_x 3.1 nH, Lf 2.5 nH, Lo 0.9 nH at the top): the band-mean
* NF at the hot corners, less 1 dB of NF per dB of the gain's droop from 6 GHz to the band's least
* value there, with S11 <= -10 dB at every corner; the plan's tt rule |Gamma| <= 0.25 over
* 2.94-11.2 GHz is a guide, not a bound (design review Z5): on the cell form it cost band-top gain.
* The gate's Bode-Fano bound (R 28.5 to 29.1 ohm, Ct 505 to 517 fF fitted as a series R-L-C to the
* amplifier behind the ladder, same run) is |Gamma| >= 0.28 (-11.0 dB) flat over the band for a
* lossless ladder: -10 dB is within it with 1 dB to spare, no more (doc/design-notes.md).
* rf bench, cell form, ESD (scratch run of these values): S11 -10.02 dB at ss_hot (worst), NF 5.38 dB
* at ss_hot, S21 least 5.58 dB at ss_drop. The previous ladder (L1 0.168 nH, C1 1.90 pF, L2
* 1.951 nH, C2 180 fF, Lg 0.907 nH, centred on Magic's split form without ESD) read S11 -9.53 dB
* at ss_hot on this core (same run). A ladder centred for NF alone sits nearer the noise match and
* gives S11 near -9 dB.
* Table I for comparison: L1 1.3 nH, C1 650 fF, L2 1.6 nH, C2 490 fF, Lg + Ls 1.3 nH, Ct 650 fF.
* Ports: RFIN (50 ohm, pad outside), G (M1's gate), VB1 (bias from the replica; DC path VB1 ->
* L2 -> Lg -> G carries no current), VSS.
.subckt ladder RFIN G VB1 VSS
XL1  RFIN N1 ind_q8 l=0.244n                 $ series arm: with C1 resonates at 8.0 GHz (synthesis run above)
XC1  N1 N2 cap_cmim w=32.75u l=32.75u        $ C1 = 1.61 pF (1.5 fF/um2 + 0.04 fF/um edge): series arm, also blocks DC at RFIN
XL2  N2 VB1 ind_q8 l=1.893n                  $ shunt tank to VB1 (R4: L2 and C2 on the same node); resonates C2 at 8.8 GHz
XC2  N2 VB1 cap_cmim w=10.72u l=10.72u       $ C2 = 174 fF (synthesis run above)
XLg  N2 G ind_q8 l=0.909n                    $ gate arm; Lg + Ls = 1.46 nH (Ls = 0.55 nH at top)
XCD  VB1 VSS cap_cmim w=75u l=75u m=1         $ VB1 decap 8.4 pF, one cmim of 75 um (the model's largest): see above
.ends ladder
