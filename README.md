# Brivane

Brivane is a 3.1 to 10.6 GHz low-noise amplifier hard macro for the receive path of an impulse-radio
UWB radar sensor on IHP SG13G2 (1.08 to 1.32 V, -40 to 105 C). An inductively degenerated cascode
sits inside a doubly terminated three-section band-pass Chebyshev input ladder ("An Ultrawideband
CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless Receivers", Bevilacqua and Niknejad, sections III
and IV), followed by a shunt-peaked rsil load, an inter-stage series inductor L_x ("A CMOS Broadband
Low-Noise Amplifier with Flat Gain Response for Ultra-Wideband Applications", Wang and Yen,
section II), a resistive-feedback common-source output stage into 50 ohm with series peaking Lf in
its feedback, a cascode bias mirror from a 50 uA reference and a 4-bit PMOS trim DAC on pins
D3..D0. A Python production trim sets S21 at 6 GHz to 10 dB at 1.2 V, 27 C; the code is then held.

```
           pad        ladder (3-section band-pass Chebyshev, T form, pad included)
 RFIN o--+--[L1]--[C1]--+--[Lg]--+------- G ---------+
         |              |                            |       core (drawn: layout/core.py)
        ===       [L2] || [C2]                      M1  18 RF cells, inductively degenerated
                        |                            |   S o--[Ls]--VSS
               VB1 o----+ (101 pF decap)            M2  cascode, gate VCAS (VDD - 8 mV)
                                                     |
                             X (cascode drain) --[R_L rsil]-- P --[L_L]-- VDD
                                                     |
                                                  [L_x]
                                                     |
                                                     Y --C_c1-- GM --M3 (CS)-- OD --C_c2-- RFOUT o
                                                                 |             |
                                                 F o--[Lf]--o GM   OD --C_f--Rf-- F
                                                     R_B (OD-GM) and a PMOS source into GM set OD
  IREF o--> bias (cascode mirror, replica at 1/18) --> VB1, VCAS, VBP, VBPI
  D3..D0 o--> trim_dac (4-bit binary PMOS) -----------> OD (M3's drain)
```

Blocks, one hand-written SPICE subcircuit each, in `circuits/`: `ind_q8` (Q = 8 lumped inductor
model), `ladder`, `lna_in`, `load`, `outstage`, `trim_dac`, `bias`, `core` (the drawn block, which
includes its blocks' files) and the top level `brivane` (ladder, the inductors Ls, L_L, L_x and Lf
outside the core, and the replica's source resistor). The core is drawn by `layout/core.py` from the
kit's PCells (`doc/core-layout.png`). Benches in `benches/` (plain ngspice decks: tran, op, swing,
igate) and `brivane/` (Python: the production trim `trim.py`, measurements `measure.py`, the
libngspice session, the rf, p1db, noise, s2p, model and records command benches, the model's
fitting `modelfit.py`, the Touchstone writer
`touchstone.py`, the datasheet's plots `plots.py`, and the ladder synthesis `ladder_synth.py`).
The behavioural model is `model/brivane.va` (Verilog-A, compiled by OpenVAF); the datasheet is
`doc/datasheet.md`.
The typical corner in detail: `doc/typical.md`; design failures, attempts and open budgets:
`doc/design-notes.md`; the review table (every finding, its run and figure, and the crossings):
`doc/design_review.rst`.

## Results

From the CI runs of 2026-12-23 on commits 561dd96 and e78a02a, which printed the same figures
(`.ci/run` in a fresh clone: `make check`, whose `signoff run` on each configuration made every
figure here). Every row runs on the drawn core's **extracted** netlist
(Magic, capacitance only) inside the schematic top level (ladder and lumped inductors); signoff's
own table labels these rows "on the schematic" because the top level is a schematic, while each
run's netlist holds the extracted core. NF figures are with the **kit model's gate noise** (the
igate bench reads delta 2.55 to 2.64 against the intrinsic Cgs at every corner, so no top-up is
added). Worst over the five corners unless a corner is named; the limits are the specification's.

| row | limit | worst (corner) | typical | source | status |
|---|---|---|---|---|---|
| s11, S11 3.1-10.6 GHz after trim | <= -8 dB | -11.27 dB (ff_cold) | -11.97 dB | extracted | met |
| s21, S21 3.1-10.6 GHz after trim | >= 5 dB | 5.45 dB (ss_drop) | 8.37 dB | extracted | met |
| nf, band-mean NF | <= 6 dB | 5.12 dB (ss_hot) | 3.87 dB | extracted | met |
| p1db, input P1dB at 6 GHz, mid-code | >= -20 dBm | -18.54 dBm (ss_cold) | -17.49 dBm | extracted | met |
| mu, 0.1-30 GHz | > 1 | 1.0145 (ff_cold) | 1.021 | extracted | met |
| trim_yield, 30 samples of the slow part at 1.2 V, 27 C | >= 0.93 | 1.00 (30 of 30) | - | extracted | met |
| power at mid-code | <= 28 mW | - | 14.37 mW | extracted | met |
| function_tt, tone gain at mid-code | 8.5 to 12.5 dB | - | 10.34 dB | extracted | met |
| function, tone gain at mid-code | >= 5 dB | 8.06 dB (ss_hot) | 10.34 dB | extracted | met |
| startup | <= 1000 ns | 657 ns (ss_cold) | 356 ns | extracted | met |
| ring | <= -40 dB | -71.6 dB (ss_cold) | -72.4 dB | extracted | met |
| model_s21, model against the core, S21 at 6 GHz | <= 0.5 dB | 0.029 dB (ss_cold) | 0.019 dB | model vs extracted | met |
| nf_stretch (stretch) | <= 5 dB | 5.12 dB (ss_hot) | 3.87 dB | extracted | missed at ss_hot (gates nothing; pending) |
| s11_stretch (stretch) | <= -10 dB | -11.27 dB (ff_cold) | -11.97 dB | extracted | met |
| core: s11 on the drawn core (tt, ss_hot, ff_cold) | <= -8 dB | -11.27 dB (ff_cold) | -11.97 dB | extracted | met |

The drawn core (`signoff run signoff/core.toml`, CI): DRC 0 errors (the kit's KLayout deck), LVS
match (Magic and netgen, 18 ports), extraction capacitance only; area 85 695 um2 (281.5 x
304.4 um); the layout fault is caught by lvs. The crossings beyond the five corners
(`signoff/crossings.toml`, CI, extracted) meet S11, S21, NF and mu: worst S21 5.61 dB at ff, 1.08 V,
105 C. Also in the CI run: P1dB at the held code -19.6 dBm worst (ff_cold, code 5); held codes 5 to
8 at the corners; the slow part reaches 11.17 dB at code 15 and the fast part 2.91 dB at code 0
(1.2 V, 27 C); I(M1) / (18 I(replica)) 0.997 to 1.030. The planted DAC fault (MSB and LSB
swapped, schematic and layout alike) fails function_tt (4.46 dB at tt); the planted bias fault
(the replica feed at half its fingers, schematic and layout alike) fails nf (6.88 dB at ss_hot).
Verdicts: SIGNOFF PASS on `brivane.toml`, `core.toml` and `crossings.toml`. `signoff/pending` holds
one row, the stretch row nf_stretch, which misses at ss_hot (5.12 dB against 5 dB) and gates
nothing; three recorded attempts on the top-level inductors reach 4.993 dB at best, at a cost in
the s21 and p1db rows' margins, and were not taken (`doc/design-notes.md`).

The behavioural model (`model/brivane.va`, OpenVAF) is fitted at each corner in the CI run from
block runs of the extracted core at the held code (S-parameters, .noise, compression, supply
current): S21 at 6 GHz within 0.014 to 0.029 dB of the core, band-mean NF within 0.03 dB, P1dB
within 0.11 dB (model bench, CI). The datasheet is `doc/datasheet.md`; the model's long records
(IIP3, P1dB across the band, a 100-pulse impulse train) are `doc/records.md` (`make records`).

The last CI run (`time bash .ci/run` in a fresh clone of e78a02a, empty HOME, 8 cores, no other
load) took 27 min 48 s wall and 2 h 34 min of CPU time (9 044 s user, 169 s system): brivane's
spec 1 173 s, its two faults 315 s, core 74 s, crossings 86 s; the largest process held 2.0 GB. In
the run before it (561dd96, the same figures) the machine's memory in use peaked at 12.9 GB
(sampled every 5 s). On 2 cores that CPU time is about 80 min, inside the 120 min limit.

Open budgets with no row behind them (C_X, C(OD), the straps' electromigration check) are in
`doc/design_review.rst`; what the datasheet lists as unmet or not built is in its last section.

## Commands

- `make` draws the core and simulates the typical corner (rf, p1db and tran benches) on it.
- `make check` is what CI runs: the unit tests (`make test`, pytest), `make layout`, then
  `signoff run` on `signoff/brivane.toml`, `signoff/core.toml` and `signoff/crossings.toml`.
- `make layout` draws the core into `build/gds/core.gds` (never committed); `make layout-png`
  plots it into `doc/core-layout.png`.
- `make review` runs the design-review benches (op, swing, igate, noise) at every corner on the
  schematic, into `build/review/`.
- `make crossings` runs the crossings configuration alone.
- `make model` compiles the behavioural model `model/brivane.va` with OpenVAF into
  `build/model/brivane.osdi` (the model bench and `make records` need it; `make check` builds it).
- `make s2p` runs the s2p bench (`brivane/s2pbench.py`) at the five corners, one after another, on
  the extracted core in the schematic top level: trim at 1.2 V, 27 C, then at the corner the
  S-parameters 0.1 to 30 GHz, NF, group delay and compression at 6 GHz at the held code. It copies
  `brivane_<corner>.s2p` (Touchstone v1, `# Hz S RI R 50`, reference planes at the pads with 50 fF
  each) and `brivane_<corner>.json` (NF(f), the trim table, the compression sweep, the group delay)
  into `build/s2p/` (never committed).
- `make plots` draws the datasheet's plots from `build/s2p/` into `doc/` (`brivane/plots.py`:
  `s11.png`, `s21.png`, `s22.png`, `nf.png`, `trim.png`, `compression.png`, `group-delay.png`) and
  runs `make layout-png`. The PNGs are generated files, committed; it fails if `build/s2p/` is
  missing or a file is garbled.

- `make records` (outside CI) runs the long records with the behavioural model at the five corners,
  two at a time: IIP3 at 3.5, 6 and 10 GHz, input P1dB across the band, an impulse-radio train of
  100 pulses (fidelity factor, delay) and the group delay, each beside one point of the extracted core
  at the same corner and held code (`brivane/records.py`); it writes `doc/records.md`.
- `python3 -m brivane.ladder_synth --ls 0.55 --core build/extracted/core.spice tt ss_hot ss_drop
  ss_cold ff_cold` re-centres the input ladder on the extracted core (after `make layout` and
  `signoff extract signoff/core.toml core`).

`.ci/run` installs what these use and runs `make check`, then prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command (on the machine's PATH; `signoff help`), which runs the
benches at the corners and mismatch samples of `signoff/brivane.limits.toml` and
`signoff/core.limits.toml` (unchanged copies of the locked limits), checks the drawn core's DRC,
LVS and extraction, plants the faults, and judges every row. Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list; it is not a sign-off. The project writes no check of its own for what `signoff` judges.

Also needed: ngspice 45 (with libngspice), OpenVAF, KLayout (with its Python module), Magic and Netgen, the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, pytest and matplotlib.
