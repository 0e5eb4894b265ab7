# Brivane datasheet

3.1 to 10.6 GHz low-noise amplifier hard macro for the receive path of an impulse-radio UWB radar
sensor, IHP SG13G2 (sg13_lv MOS, rsil, cap_cmim), 1.08 to 1.32 V, -40 to 105 C.

An inductively degenerated cascode sits inside a doubly terminated three-section band-pass
Chebyshev input ladder ("An Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless
Receivers", Bevilacqua and Niknejad, sections III and IV), followed by a shunt-peaked rsil load, an
inter-stage series inductor L_x ("A CMOS Broadband Low-Noise Amplifier with Flat Gain Response for
Ultra-Wideband Applications", Wang and Yen, section II), a resistive-feedback common-source output
stage into 50 ohm, a cascode bias mirror and a 4-bit PMOS trim DAC. A production trim sets S21 at
6 GHz to 10 dB; the code is then held over supply and temperature.

**Sources.** Every figure below names its source and its run:
- **extracted**: the drawn core's extracted netlist (Magic, capacitance only) inside the schematic
  top level (ladder, lumped inductors of Q 8, pads estimated at 50 fF each side). signoff's own
  table calls these rows "on the schematic" because the top level is a schematic; each run's
  netlist holds the extracted core.
- **schematic**: the hand-written SPICE of every block (used only where a bench probes devices by
  name: the operating point).
- **model**: the Verilog-A model `model/brivane.va`, fitted at each corner from block runs of the
  extracted core at the held code.

Runs: **CI** = `.ci/run` in a fresh clone (`make check`: `signoff run` on `signoff/brivane.toml`,
`signoff/core.toml` and `signoff/crossings.toml`) of 2026-12-23, all three SIGNOFF PASS; after it,
only documents and a fix of the records bench changed (CI runs only its unit tests, which pass
with the fix: `make test`). **s2p** = `make s2p`
(the s2p bench at the five corners, extracted; Touchstone files into `build/s2p/`) and
`make plots`, of 2026-12-23, on the same circuits and layout: its held codes, S11, S21, NF and
P1dB agree with the CI run to every printed digit. **records** = `make records` (the model's long
records, each beside one extracted-core point, `doc/records.md`), of 2026-12-23, same circuits.

NF figures are with the **kit model's gate noise**: the kit's PSP model carries induced gate noise
(delta 2.55 to 2.64 against the intrinsic Cgs at the five corners, igate bench, `make review`), so
no noise model is added beside the input device.

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | in | RF input, 50 ohm, DC-free (the ladder's series capacitor); includes the pad |
| RFOUT | out | RF output into 50 ohm, AC-coupled (4 pF cmim); includes the pad |
| IREF | in | bias reference: sinks 50 uA from a reference current source at VDD (an NMOS diode) |
| D3, D2, D1, D0 | in | trim code, CMOS levels 0 / VDD (D3 the MSB); static, each loads its pin with a few fF |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground and substrate tap |

The core (drawn) holds the input and cascode devices, the load resistor, the output stage, the
bias mirror and the DAC. The input ladder, its VB1 decap, the inductors Ls 0.55 nH, L_L 4 nH,
L_x 3.5 nH and Lf 2.5 nH, and the replica's source resistor stay at the top level, outside the drawn
core (`circuits/brivane.spice`): the kit has no inductor model, and these are lumped models with a
Q of 8 (`circuits/ind_q8.spice`).

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 105 C |
| IREF | | 50 uA (ideal source in every bench) | |
| source and load impedance | | 50 ohm | |

Corners (the specification's): tt (1.2 V, 27 C); ss_hot (1.08 V, 105 C, rsil bcs, MIM wcs);
ss_drop (1.08 V, 105 C, rsil wcs, MIM wcs); ss_cold (1.08 V, -40 C); ff_cold (1.32 V, -40 C,
rsil wcs, MIM bcs). Mismatch: 30 fixed-seed samples of the slow part at 1.2 V, 27 C, each trimmed.

## Results per corner

At the held code (the production trim's code at 1.2 V, 27 C, then held), the corner's supply and
temperature, worst over 3.1 to 10.6 GHz unless a frequency is named. "mid" is mid-code 8.

| figure | limit | tt | ss_hot | ss_drop | ss_cold | ff_cold | source (run) |
|---|---|---|---|---|---|---|---|
| held code | | 7 | 8 | 7 | 7 | 5 | extracted (CI) |
| S11, worst in band (dB) | <= -8 | -11.97 | -11.92 | -12.14 | -12.19 | -11.27 | extracted (CI) |
| S21, least in band (dB) | >= 5 | 8.37 | 6.08 | 5.45 | 8.50 | 9.06 | extracted (CI) |
| S21 at 6 GHz (dB) | | 10.21 | 8.15 | 8.34 | 9.47 | 10.59 | extracted (CI) |
| NF, band mean (dB) | <= 6 | 3.87 | 5.12 | 4.99 | 3.47 | 3.09 | extracted (CI) |
| input P1dB at 6 GHz, mid (dBm) | >= -20 | -17.49 | -16.90 | -16.88 | -18.54 | -17.78 | extracted (CI) |
| input P1dB at 6 GHz, held code (dBm) | | -18.18 | -16.90 | -17.35 | -19.05 | -19.57 | extracted (CI) |
| stability mu, least 0.1 to 30 GHz | > 1 | 1.021 | 1.029 | 1.029 | 1.026 | 1.014 | extracted (CI) |
| tone gain in a power-up transient, mid (dB) | >= 5 (tt: 8.5 to 12.5) | 10.34 | 8.06 | 8.47 | 9.60 | 11.59 | extracted (CI) |
| start-up (ns) | <= 1000 | 356 | 487 | 601 | 657 | 270 | extracted (CI) |
| ringing after a step (dB) | <= -40 | -72.4 | -72.6 | -76.1 | -71.6 | -73.6 | extracted (CI) |
| S22, worst in band (dB) | | -3.62 | -3.52 | -3.11 | -3.35 | -3.63 | extracted (s2p) |
| reverse isolation S12, worst in band (dB) | | -37.3 | -37.1 | -36.9 | -37.3 | -37.3 | extracted (s2p) |
| group delay, band mean / max - min (ps) | | 134 / 104 | 137 / 112 | 138 / 130 | 135 / 94 | 133 / 99 | extracted (s2p) |
| model S21 at 6 GHz - core, magnitude (dB) | <= 0.5 | 0.019 | 0.025 | 0.028 | 0.029 | 0.014 | model vs extracted (CI) |

Supply power at mid-code, tt, 1.2 V: 14.37 mW (limit 28 mW; tran bench, extracted, CI), of which
the bench's 50 uA reference is 0.06 mW. Mismatch: 30 of 30 samples of the slow part (1.2 V, 27 C)
trim to within 0.5 dB of 10 dB (limit 28 of 30; extracted, CI).

Beyond the five corners, the crossings configuration (`signoff/crossings.toml`, CI, extracted)
holds S11, S21, NF and mu at ff 1.08 V 105 C, ss 1.32 V 105 C, ss with bcs passives and ff with wcs
passives; its least S21 is 5.61 dB (ff, 1.08 V, 105 C).

Typical band at the held code (tt, code 7, extracted, rf bench in CI):

| f (GHz) | 3.1 | 4.0 | 5.0 | 6.0 | 7.0 | 8.0 | 9.0 | 10.0 | 10.6 |
|---|---|---|---|---|---|---|---|---|---|
| S11 (dB) | -12.88 | -13.89 | -12.34 | -11.97 | -12.05 | -12.22 | -12.27 | -12.31 | -12.94 |
| S21 (dB) | 11.50 | 11.54 | 10.94 | 10.21 | 9.50 | 9.00 | 8.88 | 8.92 | 8.37 |
| S22 (dB) | -7.73 | -10.24 | -13.66 | -12.49 | -8.63 | -5.97 | -4.36 | -3.64 | -3.68 |
| NF (dB) | 3.19 | 3.04 | 3.34 | 3.72 | 4.02 | 4.22 | 4.34 | 4.58 | 4.94 |

## Trim

The production trim (`brivane/trim.py`) reads S21 at 6 GHz at 1.2 V and 27 C: both end codes first
(which gives the direction of the gain law), then a binary search of the 4-bit code, holding the
code whose reading is nearest 10 dB (at most 6 readings). It stops with an error on a missing or
non-numeric reading, on a flat table and on readings that are not monotonic in code order. The
code is then held across supply and temperature. The DAC adds 1.0 + 0.5 x code mA to the output
stage (code 8: 5.0 mA).

S21 at 6 GHz against the code at 1.2 V, 27 C, by corner's models (s2p, extracted; ss_drop and ss_cold
load the same models, so one row):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | held |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.83 | 4.72 | 6.47 | 7.68 | 8.52 | 9.22 | 9.76 | 10.21 | 10.43 | 10.75 | 11.01 | 11.24 | 11.40 | 11.57 | 11.71 | 11.84 | 7 |
| ss_hot | 0.95 | 4.03 | 5.84 | 7.08 | 7.95 | 8.64 | 9.18 | 9.62 | 9.85 | 10.15 | 10.40 | 10.62 | 10.77 | 10.92 | 11.05 | 11.17 | 8 |
| ss_drop, ss_cold | 2.05 | 4.78 | 6.45 | 7.61 | 8.43 | 9.09 | 9.61 | 10.04 | 10.26 | 10.56 | 10.80 | 11.02 | 11.16 | 11.32 | 11.45 | 11.56 | 7 |
| ff_cold | 2.91 | 5.56 | 7.19 | 8.33 | 9.13 | 9.79 | 10.31 | 10.74 | 10.93 | 11.24 | 11.49 | 11.72 | 11.86 | 12.04 | 12.18 | 12.31 | 5 |

The slow part reaches 11.2 dB at code 15 and the fast part 2.9 dB at code 0, so every part trims
with margin on both sides of 10 dB; the steps next to the held codes are 0.2 to 0.7 dB.

![trim table](trim.png)

## Band curves

S11, S21 and S22 at the held code, the corner's supply and temperature (s2p, extracted):

![S11](s11.png)
![S21](s21.png)
![S22](s22.png)
![NF](nf.png)
![group delay](group-delay.png)
![compression](compression.png)

Touchstone files of the extracted core at each corner and its held code: `make s2p` writes
`build/s2p/brivane_<corner>.s2p` (not committed), with a JSON file of NF, trim table, group delay
and compression beside each.

## Linearity, group delay and pulse fidelity

From `make records` (records; `doc/records.md` holds every figure and the method). The records run
on the model fitted at each corner's held code; one point of each runs on the extracted core at the
same corner and code, so the model's error stands beside it ("model / core").

| record | tt | ss_hot | ss_drop | ss_cold | ff_cold |
|---|---|---|---|---|---|
| IIP3 at 3.5 GHz (dBm), model | -10.62 | -9.93 | -11.83 | -10.82 | -11.55 |
| IIP3 at 6 GHz (dBm), model / core | -9.14 / -8.50 | -7.85 / -7.36 | -8.27 / -7.75 | -9.99 / -9.31 | -10.52 / -9.95 |
| IIP3 at 10 GHz (dBm), model | -7.88 | -6.51 | -6.27 | -9.47 | -9.46 |
| input P1dB at 3.1 GHz (dBm), model | -19.45 | -18.66 | -20.61 | -19.58 | -20.45 |
| input P1dB at 6 GHz (dBm), model / core | -18.15 / -18.18 | -16.88 / -16.90 | -17.33 / -17.35 | -18.98 / -19.03 | -19.53 / -19.56 |
| input P1dB at 10 GHz (dBm), model / core | -16.88 / -17.96 | -15.53 / -16.96 | -15.30 / -17.09 | -18.47 / -19.37 | -18.47 / -19.42 |
| input P1dB at 10.6 GHz (dBm), model | -16.33 | -14.82 | -14.46 | -18.07 | -17.99 |
| fidelity factor, least of 100 pulses, model | 0.9196 | 0.9209 | 0.9180 | 0.9211 | 0.9164 |
| fidelity factor of pulse 5, model / core | 0.9196 / 0.9146 | 0.9209 / 0.9167 | 0.9180 / 0.9142 | 0.9211 / 0.9145 | 0.9164 / 0.9102 |
| pulse delay (ps), model / core | 89.9 / 90.0 | 93.3 / 93.4 | 97.1 / 97.2 | 90.2 / 90.3 | 87.6 / 87.8 |
| group delay, band mean (ps), model / core | 134.2 / 134.2 | 137.3 / 137.3 | 137.9 / 137.9 | 135.1 / 135.1 | 132.6 / 132.7 |
| group delay, max - min in band (ps), model / core | 102.5 / 103.7 | 111.4 / 112.4 | 129.0 / 129.9 | 92.3 / 94.2 | 97.2 / 99.0 |

- **IIP3**: two tones f and f + 100 MHz, equal available power per tone, the worse of the two IM3
  products; IM3 slopes 2.96 to 3.03 in the fitted region. The model reads 0.5 to 0.7 dB lower
  than the core at 6 GHz.
- **P1dB across the band**: the model's tanh sits after the gain, so its input P1dB follows the
  gain; it agrees with the core within 0.05 dB at 6 GHz, where it is fitted, and reads 0.9 to
  1.8 dB high at 10 GHz. The model's lowest in-band P1dB is -20.6 dBm (ss_drop, 3.1 GHz): the row
  p1db judges 6 GHz only.
- **Pulses**: a Gaussian-windowed 6.85 GHz carrier (10 dB down at 3.1 and 10.6 GHz), one every
  2 ns, 100 pulses, 10 mV peak EMF behind 50 ohm. Fidelity factor 0.916 to 0.921 on the model, all
  100 pulses alike; 0.910 to 0.917 on the core (pulse 5 of a 5-pulse train). Pulse delay 88 to
  97 ps (the envelope's delay: about 45 ps below the band-mean group delay).
- **Group delay**: 133 to 138 ps band mean, 92 to 130 ps max - min over 3.1 to 10.6 GHz (highest at
  the band edges); model and core within 2 ps across the band.

## The behavioural model

`model/brivane.va` (compiled by OpenVAF: `make model`) holds, as its equations read: the input
port as a series resonator matched between the band edges fl and fh where the core's S11 rises
through -10 dB; the gain a0 with four second-order sections (the poles and zeros of the ladder's
edges, the first stage, the shunt-peaked load and L_x, fitted together to the core's S21 from 1 to
18 GHz); an input noise e_n^2 = en_white + en_f2 (f / 6 GHz)^2 fitted to the core's noise figure
across the band; tanh compression fitted to the core's input P1dB at 6 GHz; the output as a
Thevenin source behind Re Z22; and the supply current. It is unilateral (S12 = 0) and its S22 is
real: use the Touchstone files for the output match and the reverse isolation. The model bench
(`brivane/modelbench.py`, row model_s21) fits it at each corner in the CI run and writes its card
(`brivane_fit.mod` in the run's folder).

Model bench in the CI run, each corner fitted at its held code (model: the Verilog-A model
simulated in the bench's fixture; core: the extracted core in the same run):

| corner | S21 at 6 GHz model / core (dB) | worst S21 difference in band (dB) | NF band mean model / core (dB) | input P1dB at 6 GHz model / core (dBm) | a0 (dB) | fl / fh (GHz) | rout (ohm) | vsat (V) | en_white / en_f2 (V^2/Hz) | idd (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.19 / 10.21 | 0.029 | 3.86 / 3.87 | -18.08 / -18.18 | 15.94 | 2.79 / 15.28 | 46.9 | 0.343 | 1.76e-19 / 7.71e-20 | 11.50 |
| ss_hot | 8.12 / 8.15 | 0.034 | 5.10 / 5.12 | -16.82 / -16.90 | 13.73 | 2.86 / 15.36 | 45.3 | 0.308 | 2.60e-19 / 1.32e-19 | 10.81 |
| ss_drop | 8.31 / 8.34 | 0.033 | 4.97 / 4.99 | -17.27 / -17.35 | 13.68 | 2.84 / 15.35 | 42.7 | 0.291 | 2.16e-19 / 1.52e-19 | 10.48 |
| ss_cold | 9.44 / 9.47 | 0.046 | 3.46 / 3.47 | -18.94 / -19.05 | 15.39 | 2.79 / 15.38 | 49.1 | 0.291 | 1.62e-19 / 5.63e-20 | 9.59 |
| ff_cold | 10.58 / 10.59 | 0.031 | 3.08 / 3.09 | -19.47 / -19.56 | 16.41 | 2.73 / 15.14 | 47.9 | 0.309 | 1.33e-19 / 5.06e-20 | 11.71 |

The model's S22 is real and its S12 zero: it does not carry the core's output mismatch (S22 -3 to
-4 dB at the band top) or its reverse isolation (-37 dB). Its compression is the output EMF's tanh,
so its input P1dB follows the gain across the band; at 10 GHz it reads 1.1 dB above the core's
(records, tt). Use the model for long records in the band; use the Touchstone files for matching.

## Area and power

Drawn core: 281.5 x 304.4 um, 85 695 um2 (`make layout`, DRC 0 errors with the kit's KLayout deck,
LVS match with Magic and Netgen, CI). The ladder and the inductors add their own area outside the
core (lumped models here; not drawn).

![drawn core](core-layout.png)

Supply power at mid-code (tt, 1.2 V): 14.37 mW (tran bench, extracted, CI). Supply current at
the held code (rf bench's operating point, extracted, CI): 11.5 mA at tt, 10.8 mA at ss_hot,
10.5 mA at ss_drop, 9.6 mA at ss_cold, 11.7 mA at ff_cold, the reference's 50 uA included. The
cascode carries 5.4 to 7.1 mA over the corners (6.4 mA at tt), the output stage 1.0 + 0.5 x code mA
from the DAC.

## Unmet, open and not built

Every binding row of the specification is met at every corner on the extracted core, and the
model's agreement row too (CI). `signoff/pending` holds the stretch row alone. Still open, with no
binding row behind them:
- **nf_stretch**, the stretch row of a band-mean NF <= 5 dB: 5.12 dB at ss_hot (it gates nothing;
  pending). Three recorded attempts on the top-level inductors L_L, L_x and Lf reached 4.993 dB at
  best (rf bench, extracted, a scratch copy of the top level), at a cost in S21 and P1dB margin, and
  were not taken (`doc/design-notes.md`).
- **Output match**: S22 rises to -3.1 to -3.6 dB at 10 to 10.6 GHz (s2p): the output stage matches
  50 ohm near 5 GHz only. A following stage sees a reflective source at the top of the band.
- **Spot NF at the band top**: above about 10.1 GHz the NF passes 6 dB at ss_hot and ss_drop (6.41
  and 6.46 dB at 10.6 GHz, s2p); the row judges the band mean.
- **S21 >= 6 dB at every corner**, the revision's own aim: 5.45 dB at ss_drop (three attempts in
  `doc/design-notes.md`); the row's 5 dB is met.
- **Budgets** of the review with no row (`doc/design_review.rst`): the capacitance at X (116 fF in
  the schematic plus 88 fF of wiring, against 100 fF) and at OD at code 15 (158 fF plus 173 fF of
  wiring, against 150 fF), and the electromigration check of the OD and X straps (sized on an
  assumed 1 mA/um; the kit's current-density table was not read).
- **Not built here**: the inductors, the ladder and the pads are lumped models (Q 8, 50 fF pads), not
  drawn; the differential version is a later product. The review benches that probe devices by name
  (operating point, swing, gate noise) run on the schematic only.
