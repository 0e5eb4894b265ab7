* ladder: Brivane input network, a three-section band-pass Chebyshev T ladder after "An
* Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless Receivers" (Bevilacqua and
* Niknejad), section IV and Table I, re-synthesised for the revision's 18-cell M1 with:
*   - the 50 fF RFIN pad (bench Cpad) as a shunt element at the source end,
*   - the amplifier behind it as ngspice simulates it (Ls, M1 with its Cgd through the cascode, the
*     back end at code 8, the Fig. 19 gate-noise model), which Table I's series-RLC termination
*     does not have: it is why the values differ from Table I,
*   - the VB1 decap (100 pF cmim) in series with the L2 || C2 tank, and Q = 8 inductors (ind_q8).
* Centred for noise, not for the match: values from `python3 -m brivane.ladder_synth --ls 0.45
* --start 0.1,1782,2.131,100.5,0.731 --restarts 8 tt ss_hot ss_drop ss_cold ff_cold` on the tree of
* this commit: the band-mean NF at ss_hot and ss_drop is minimised with |Gamma| <= -10.5 dB over
* 3.1-10.6 GHz at every corner and the tt ripple <= 0.25 over 2.94-11.2 GHz (design review R8).
* Predicted: S11 <= -11.07 dB at every corner (ss_hot worst), tt ripple 0.250, band-mean NF 5.24 dB
* at ss_hot (schematic, with added gate noise, at code 8). A ladder centred on |Gamma| alone (the
* first cut's) predicted 5.62 dB at ss_hot with the same amplifier. The optimum puts L1 and C2 at
* their lower bounds (0.1 nH, 100 fF): the series arm is nearly C1 alone and the shunt arm nearly
* L2 alone, a ladder degenerated toward a high-pass L-section, which the noise match prefers.
* Table I for comparison: L1 1.3 nH, C1 650 fF, L2 1.6 nH, C2 490 fF, Lg + Ls 1.3 nH, Ct 650 fF.
* Ports: RFIN (50 ohm, pad outside), G (M1's gate), VB1 (bias from the replica; DC path VB1 ->
* L2 -> Lg -> G carries no current), VSS.
.subckt ladder RFIN G VB1 VSS
XL1  RFIN N1 ind_q8 l=0.103n                 $ series arm, at the synthesis's 0.1 nH floor: the trace from the pad to C1
XC1  N1 N2 cap_cmim w=34.51u l=34.51u        $ C1 = 1.79 pF (1.5 fF/um2 + 0.04 fF/um edge): series arm, also blocks DC at RFIN
XL2  N2 VB1 ind_q8 l=2.149n                  $ shunt tank to VB1 (R4: L2 and C2 on the same node); resonates C2 at 10.8 GHz
XC2  N2 VB1 cap_cmim w=8.13u l=8.13u         $ C2 = 100 fF, at the synthesis's floor
XLg  N2 G ind_q8 l=0.728n                    $ gate arm; Lg + Ls = 1.18 nH (Ls = 0.45 nH at top)
XCD  VB1 VSS cap_cmim w=259u l=259u          $ VB1 decap 100.6 pF: 0.5 ohm at 3.1 GHz (R4)
.ends ladder
