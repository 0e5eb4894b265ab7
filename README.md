# Brivane

Brivane is a 3.1 to 10.6 GHz low-noise amplifier hard macro for the receive path of an impulse-radio
UWB radar sensor on IHP SG13G2 (1.08 to 1.32 V, -40 to 105 C). An inductively degenerated cascode
sits inside a doubly terminated three-section band-pass Chebyshev input ladder ("An Ultrawideband
CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless Receivers", Bevilacqua and Niknejad, sections III
and IV), followed by a shunt-peaked rsil load, a resistive-feedback common-source output stage into
50 ohm, a cascode bias mirror from a 50 uA reference and a 4-bit PMOS trim DAC on pins D3..D0. A
Python production trim sets S21 at 6 GHz to 10 dB at 1.2 V, 27 C; the code is then held.

```
           pad        ladder (3-section band-pass Chebyshev, T form, pad included)
 RFIN o--+--[L1]--[C1]--+--[Lg]--+-------- G ---------+
         |              |        |                    |        core (circuits/core.spice)
        ===       [L2] || [C2]   Fig. 19 noise model  M1  (24 RF copies, inductively degenerated)
                        |                             |   S o--[Ls]--VSS
               VB1 o----+ (100 pF decap)              M2  cascode, gate VCAS
                                                      |
                            X (cascode drain) --[R_L rsil]-- P --[L_L]-- VDD
                                                      |
                                               C_c1 cmim
                                                      |
                                                      M3  CS; Rf (rsil) + Lf from OD to its gate
  IREF o--> bias (cascode mirror) --> VB1, VCAS, VBP  |
  D3..D0 o--> trim_dac (4-bit binary PMOS) ------> OD (M3's drain) --C_c2 cmim-- RFOUT o (50 ohm)
```

Blocks, one hand-written SPICE subcircuit each, in `circuits/`: `ind_q8` (Q = 8 lumped inductor
model), `ladder`, `lna_in`, `load`, `outstage`, `trim_dac`, `bias`, `igate_fig19` (the reference's
Fig. 19 induced-gate-noise model, added because the kit's PSP model reads delta = 0.69), `core` and
the top level `brivane`. Benches in `benches/` (plain ngspice decks) and `brivane/` (Python: the
production trim `trim.py`, measurements `measure.py`, the libngspice session and the rf and noise
command benches). The typical corner in detail (operating points, band table, trim table):
`docs/typical.md`. Design failures and open rows: `docs/design-notes.md`; the review table:
`docs/review.md`; the second review's cases: `doc/design_review.rst`.

## Results

From the last CI run (`make check`, whose `signoff run signoff/brivane.toml` made every figure here).
All figures are **schematic** (no layout is drawn yet); NF figures are **with added gate noise**.
Worst over the five corners unless a corner is named; the limits are the specification's.

| row | limit | worst (corner) | typical | status |
|---|---|---|---|---|
| s11, S11 3.1-10.6 GHz after trim | <= -8 dB | -15.2 dB (ss_hot) | -19.6 dB | met |
| s21, S21 3.1-10.6 GHz after trim | >= 5 dB | 2.64 dB (ss_drop) | 5.59 dB | missed at ss_hot (3.43), ss_drop |
| nf, band-mean NF | <= 6 dB | 6.93 dB (ss_drop) | 5.36 dB | missed at ss_hot (6.88), ss_drop |
| p1db, input P1dB at 6 GHz, mid-code | >= -20 dBm | -17.6 dBm (ss_cold) | -16.6 dBm | met |
| mu, 0.1-30 GHz | > 1 | 1.0095 (ff_cold) | 1.0137 | met |
| trim_yield, 30 samples of the slow part at 1.2 V, 27 C | >= 0.93 | 1.00 | - | met |
| power at mid-code | <= 28 mW | - | 13.6 mW | met |
| function_tt, tone gain at mid-code | 8.5 to 12.5 dB | - | 11.56 dB | met |
| function, tone gain at mid-code | >= 5 dB | 8.68 dB (ss_drop) | 11.56 dB | met |
| startup | <= 1000 ns | 437 ns (ss_cold) | 329 ns | met |
| ring | <= -40 dB | -115.7 dB (ss_cold) | -126.0 dB | met |
| model_s21 | <= 0.5 dB | - | - | not built |
| nf_stretch (stretch) | <= 5 dB | 6.93 dB (ss_drop) | 5.36 dB | missed (gates nothing) |
| s11_stretch (stretch) | <= -10 dB | -15.2 dB (ss_hot) | -19.6 dB | met |

What is not met or not built stands in `signoff/pending`, which CI prints: the s21 and nf rows at the
hot corners (with three recorded attempts), the Verilog-A model and its row, the drawn core and its
extracted reruns, the datasheet and the three planted faults.

## Commands

- `make` simulates the typical corner (rf, p1db and tran benches) and prints their figures.
- `make check` is what CI runs: the unit tests (`make test`, pytest), then `signoff run
  signoff/brivane.toml`, whole.
- `make review` runs the design-review benches (op, igate, noise) at every corner.

`.ci/run` installs what these use and runs `make check`, then prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command (on the machine's PATH; `signoff help`), which runs the
benches at the corners and mismatch samples of `signoff/brivane.limits.toml` (an unchanged copy of
the locked limits) and judges every row. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list; it is not a
sign-off. The project writes no check of its own for what `signoff` judges.

Also needed: ngspice 45 (with libngspice), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`,
Python 3 with numpy and pytest.
