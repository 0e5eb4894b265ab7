* ladder: Brivane input network, a three-section band-pass Chebyshev T ladder after "An
* Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless Receivers" (Bevilacqua and
* Niknejad), section IV and Table I, re-synthesised for the revision's 18-cell M1 with:
*   - the 50 fF RFIN pad (bench Cpad) as a shunt element at the source end,
*   - the amplifier behind it as ngspice simulates it (Ls, M1 with its Cgd through the cascode, the
*     back end at code 8, the Fig. 19 gate-noise model), which Table I's series-RLC termination
*     does not have: it is why the values differ from Table I,
*   - the VB1 decap (100 pF cmim) in series with the L2 || C2 tank, and Q = 8 inductors (ind_q8).
* Centred for noise on the drawn input devices, not for the match: values from
* `python3 -m brivane.ladder_synth --ls 0.55 --extracted --s11-max -10.0 --start
* 0.379,2340.771,1.975,301.255,0.902 --restarts 8 tt ss_hot ss_drop ss_cold ff_cold` (tree of
* this commit): the band-mean NF at ss_hot and ss_drop is minimised with S11 <= -10 dB over
* 3.1-10.6 GHz at every corner and the tt ripple <= 0.25 over 2.94-11.2 GHz (design review R8), on
* the amplifier with the first extraction of M1 and M2's wiring capacitance added (EXTRACTED_M1M2
* in the tool: G, S, the cascode node and X; +19 % on Cgg, +105 % on S). Predicted with that wiring:
* S11 <= -10.61 dB (ff_cold worst), NF 5.44 / 5.20 dB at ss_hot / ss_drop; on the schematic (--eval):
* S11 <= -10.12 dB (ss_hot), NF 5.46 / 5.16 dB (all at code 8, with added gate noise). Ls 0.45 /
* 0.55 / 0.65 / 0.75 nH gave 6.00 / 5.59 / 5.63 / 5.74 dB at ss_hot with the wiring (L_L 3.0 nH runs). The ladder centred on the
* schematic alone (Ls 0.45 nH: NF 5.24 dB) reads S11 -8.7 dB at ff_cold with the drawn wiring.
* A ladder centred on |Gamma| alone sits 0.3 to 0.4 dB of NF nearer the power match.
* Table I for comparison: L1 1.3 nH, C1 650 fF, L2 1.6 nH, C2 490 fF, Lg + Ls 1.3 nH, Ct 650 fF.
* Ports: RFIN (50 ohm, pad outside), G (M1's gate), VB1 (bias from the replica; DC path VB1 ->
* L2 -> Lg -> G carries no current), VSS.
.subckt ladder RFIN G VB1 VSS
XL1  RFIN N1 ind_q8 l=0.311n                 $ series arm: with C1 resonates at 5.6 GHz (synthesis run above)
XC1  N1 N2 cap_cmim w=41.34u l=41.34u        $ C1 = 2.57 pF (1.5 fF/um2 + 0.04 fF/um edge): series arm, also blocks DC at RFIN
XL2  N2 VB1 ind_q8 l=2.073n                  $ shunt tank to VB1 (R4: L2 and C2 on the same node); resonates C2 at 6.6 GHz
XC2  N2 VB1 cap_cmim w=13.48u l=13.48u       $ C2 = 275 fF (synthesis run above)
XLg  N2 G ind_q8 l=0.940n                    $ gate arm; Lg + Ls = 1.49 nH (Ls = 0.55 nH at top)
XCD  VB1 VSS cap_cmim w=259u l=259u          $ VB1 decap 100.6 pF: 0.5 ohm at 3.1 GHz (R4)
.ends ladder
