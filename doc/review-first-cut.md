# Brivane review table

The findings of the plan's design review (R1 to R13) and of the second review (S1), each with the
test or run that shows it, its figure, the run that made it, and its status. All figures are
schematic (no layout exists yet); NF figures include the added induced gate noise (Fig. 19 model,
`circuits/igate_fig19.spice`). Runs:

- **signoff run**: `signoff run signoff/brivane.toml`, as `make check` runs it (CI).
- **review**: `make review`, which runs the op, igate and noise benches with `signoff sim` at every
  corner (outputs in `build/review/`).
- **tests**: `make test` (pytest, `tests/`).

| label | finding | test or run | figure (run) | status |
|---|---|---|---|---|
| R1 | D3 meant both M3's drain and the MSB | op bench at tt: V(D3), V(OD), S21(6 GHz) at codes 7 and 8 | V(D3) = 1.200 V (rail), V(OD) = 0.728 V (M3's VGS), S21 rises 11.44 to 11.59 dB, +0.15 dB (review, tt) | closed |
| R2 | rfmode=1 puts RGO = 40 ohm on one instance | igate bench prints rg of M1 as 24 copies and as one instance; op bench prints Re{Zin} at the gate | rg 1.92 ohm (24 copies) against 40.25 ohm (one instance) (review, igate, tt); Re{Zin} 38.2 ohm at 6 GHz (review, op, tt). One instance read Re{Z11} 79.6 ohm and a stage NF of 8.30 dB against 38.7 ohm and 5.90 dB (dev run, input stage with a stand-in load, deck not kept) | closed: M1 as m = 24 RF copies, M2 as m = 10 |
| R3 | trim reach of a linear 2.6 + 0.3 code DAC | rf bench's trim table at 1.2 V, 27 C on the slow and fast parts; trim_yield | slow part: code 15 reads 11.94 dB (>= 10.3); fast part: code 0 reads 4.81 dB (<= 9.7) (signoff run, rf at ss_hot and ff_cold); 30 of 30 samples within 0.5 dB, trim error -0.23 to +0.25 dB (signoff run, trim_yield) | closed |
| R4 | a 10 pF VB1 decap is no AC ground for L2 | rf bench: S11 from 2.9 to 3.5 GHz; tran: settle_ns at every corner | S11 <= -17.5 dB over 2.9 to 3.5 GHz at tt (signoff run, rf s11_lo_max_db); settle 248 to 437 ns (signoff run, tran); 100.6 pF decap, L2 and C2 both on VB1 | closed |
| R5 | shunt peak cannot hold with a CS stage on X | rf bench: S21(10.6) - S21(6) at tt; op bench: C_X | tilt -4.37 dB at tt (signoff run, rf tilt_db; the plan asks >= -2 dB); C_X 120 fF at 6 GHz, 184 fF at 10.6 GHz at tt (review, op) against 150 fF | open: Lf series peaking fitted; see design-notes, open rows |
| R6 | held code loses 2-3 dB at 105 C; DAC capacitance on OD | rf at ss_hot with the held code and with code 15; C(OD) at codes 0, 7, 8, 15 at ss_cold | band minimum 3.43 dB (held code 5) and 4.58 dB (code 15) at ss_hot (signoff run, rf); C(OD) 141 / 150 / 149 / 157 fF at ss_cold (review, op); gates switched, no series switch | open: s21 row pending |
| R7 | a 6.02 dB pad test cannot catch a source at the wrong temperature | pad NF at 16.85, 105, -40 C | 6.02 / 6.91 / 5.33 dB within 0.02 dB (tests: test_measure). ngspice-45 puts an instance `temp=16.85` resistor's noise at 43.85 C: the bench uses a noiseless source resistor plus 4kT0Rs | closed |
| R8 | S11 margin smaller than the termination drift | s11 at ss_hot and ff_cold; Re{Zin} at 6 GHz at -40, 27, 105 C; Ls +-15% | S11 -15.2 dB (ss_hot), -16.7 dB (ff_cold) worst in band (signoff run); Re{Zin} at M1's gate 37.7 / 38.2 / 38.5 ohm at ff_cold (-40 C) / tt / ss_hot (105 C); 36.1 / 39.5 ohm with Ls -15% / +15% at tt (review, op) | closed |
| R9 | cascode headroom binds at 105 C | op at ss_drop, ss_hot, ss_cold: Vds - Vdsat of M1, of M2 at the trough of 0.15 V p-p at X; p1db at ss_drop | M1 64 / 73 / 74 mV, M2 187 / 247 / 364 mV (review, op); P1dB -15.7 dBm at ss_drop and ss_hot, -17.6 dBm at ss_cold (signoff run) | closed |
| R10 | back end's noise share below its floor | noise bench: per-block shares at 6 and 10.6 GHz, tt and ss_hot | tt: M1 22 / 25 %, M2 21 / 29 %, back end 28 / 24 %, R_L + L_L 12 / 5 %, input network 17 / 14 %; ss_hot: 18 / 21, 21 / 32, 35 / 29, 12 / 5, 14 / 12 % (review, noise) | open: nf row pending at ss_hot, ss_drop |
| R11 | mirror ratio 120 gives 9% sigma on M1 | rf bench prints M1's current for each mismatch sample | replica 250 uA (N = 24); M1 5.28 to 6.66 mA, sigma 0.26 mA (4.4%) over 30 samples of the slow part at 1.2 V, 27 C (signoff run, rf) | closed |
| R12 | ind_q8 as series R only | unit test of ind_q8's Q | Q = 8.0, 9.57, 8.0 at 3.1, 5.73, 10.6 GHz within 0.05 (tests: test_measure) | closed |
| R13 | `pwr` and a port plus 50 ohm | tran and p1db decks on the matched 6 dB pad | gain -6.02 dB without pads, -6.045 dB with the bench's 50 fF pads (the exact answer) at -30 dBm; every p1db point -6.02 dB (tests: test_decks) | closed |
| S1 | extracted rows would be judged on the schematic (second review, case 1; `doc/design_review.rst`) | once drawn: rf and model benches on the extracted core inside the whole top level | not built yet | pending (`extracted_benches`) |
