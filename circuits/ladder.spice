* ladder: Brivane input network, a three-section band-pass Chebyshev T ladder after "An
* Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless Receivers" (Bevilacqua and
* Niknejad), section IV and Table I, re-synthesised for the revision's 18-cell M1 with:
*   - the 50 fF RFIN pad (bench Cpad) as a shunt element at the source end,
*   - the amplifier behind it as ngspice simulates it (Ls, M1 with its Cgd through the cascode, the
*     back end at code 8, the kit model's gate noise), which Table I's series-RLC termination
*     does not have: it is why the values differ from Table I,
*   - the VB1 decap (101 pF cmim) in series with the L2 || C2 tank, and Q = 8 inductors (ind_q8).
* Centred for noise on the extracted core (design review W4), not for the match: values from
* `python3 -m brivane.ladder_synth --ls 0.55 --core build/extracted/core.spice --start
* 0.311,2570,2.073,275,0.94 --restarts 6 tt ss_hot ss_drop ss_cold ff_cold` (after `make layout`
* and `signoff extract signoff/core.toml core`, with L_L 4 nH, L_x 3.5 nH, Lf 3 nH): the band-mean
* NF at the hot corners is minimised with S11 <= -10.5 dB over 3.1-10.6 GHz at every corner and the
* tt ripple <= 0.25 over 2.94-11.2 GHz (design review R8), on the amplifier behind the ladder as
* extracted (M1 and M2 finger by finger, every wire of the core). Predicted (code 8, kit model's
* gate noise): S11 <= -11.04 dB (ff_cold worst), NF 4.98 / 4.87 dB at ss_hot / ss_drop. The
* previous ladder, centred on the schematic with the first extraction's M1/M2 wiring added
* (L1 0.311 nH, C1 2.57 pF, L2 2.073 nH, C2 275 fF, Lg 0.94 nH), read S11 -10.24 dB and NF 5.15 dB
* at ss_hot on the extracted core (rf bench).
* A ladder centred on |Gamma| alone sits 0.3 to 0.4 dB of NF nearer the power match.
* Table I for comparison: L1 1.3 nH, C1 650 fF, L2 1.6 nH, C2 490 fF, Lg + Ls 1.3 nH, Ct 650 fF.
* Ports: RFIN (50 ohm, pad outside), G (M1's gate), VB1 (bias from the replica; DC path VB1 ->
* L2 -> Lg -> G carries no current), VSS.
.subckt ladder RFIN G VB1 VSS
XL1  RFIN N1 ind_q8 l=0.168n                 $ series arm: with C1 resonates at 8.9 GHz (synthesis run above)
XC1  N1 N2 cap_cmim w=35.52u l=35.52u        $ C1 = 1.90 pF (1.5 fF/um2 + 0.04 fF/um edge): series arm, also blocks DC at RFIN
XL2  N2 VB1 ind_q8 l=1.951n                  $ shunt tank to VB1 (R4: L2 and C2 on the same node); resonates C2 at 8.5 GHz
XC2  N2 VB1 cap_cmim w=10.92u l=10.92u       $ C2 = 180 fF (synthesis run above)
XLg  N2 G ind_q8 l=0.907n                    $ gate arm; Lg + Ls = 1.46 nH (Ls = 0.55 nH at top)
XCD  VB1 VSS cap_cmim w=75u l=75u m=12        $ VB1 decap 101 pF as 12 cmim of 75 um (the model's largest), 0.5 ohm at 3.1 GHz (R4)
.ends ladder
