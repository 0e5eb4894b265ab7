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
- **extracted**: the drawn core's extracted netlist in the kit's cell form (Magic's extraction,
  capacitance only, with each drawn RF cell's fingers merged back into one instance of the cell:
  `layout/cellform.py`) and the drawn RF pad blocks' own extracted netlist (Magic's capacitance
  with the kit's ESD diode instances: `layout/padform.py`) inside the schematic top level (ladder,
  lumped inductors of Q 8). The kit models a drawn RF cell as one instance with
  its ng; Magic's finger-by-finger form carried 37 % more gate capacitance on the input device, so
  the rows run on the cell form (README, "Results"). signoff's own table calls these rows "on the
  schematic" because the top level is a schematic; each run's netlist holds the extracted core.
- **schematic**: the hand-written SPICE of every block (used only where a bench probes devices by
  name: the operating point and the noise contributions).
- **model**: the Verilog-A model `model/brivane.va`, fitted at each corner from block runs of the
  extracted core at the held code.

Runs: **CI** = `.ci/run` in a fresh clone on commit e6703f2, 2026-12-25 (`make check`: `make
widespace`, then `signoff run` on `signoff/brivane.toml`, `signoff/core.toml`,
`signoff/crossings.toml` and `signoff/rfpad.toml`), all four SIGNOFF PASS (README). **s2p** = `make
s2p` (the s2p bench at the five corners one after another, extracted; Touchstone and JSON files into
`build/s2p/`) and `make plots`, of 2026-12-24 (the re-centred input ladder with its 8.45 pF VB1
decap, the core with its standby switches, EN held high, and at RFIN and RFOUT the drawn pad block
`rfpad` in the top level), on the drawn core as it was before e6703f2: its RF rows' Metal3 bars
5 nm wider, 5.3 fF more extracted capacitance in all. Its held codes equal the CI run's, and its
worst S11, least S21, worst S22 and band-mean NF at the held code are within 0.03 dB of it. **records**
= `make records` (the model's long records, each beside one extracted-core point, `doc/records.md`;
two corners at a time), of 2026-12-24, on the same circuits as s2p.

NF figures are with the **kit model's gate noise**: the kit's PSP model carries induced gate noise
(delta 2.55 to 2.64 against the intrinsic Cgs at the five corners, igate bench, `make review`), so
no noise model is added beside the input device.

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | in | RF input, 50 ohm, DC-free (the ladder's series capacitor C1); the drawn pad block rfpad: the kit's bond pad (60 um octagon, TopMetal2) and its 2 kV ESD pair (diodevdd_2kv, diodevss_2kv) |
| RFOUT | out | RF output into 50 ohm, AC-coupled (4 pF cmim, then the series inductor Lo 0.9 nH); the same pad block |
| IREF | in | bias reference: sinks 50 uA from a reference current source at VDD (an NMOS diode behind a series switch). EN = 0: the path is open and the pin is tied to VDD through a 1 um PMOS, so a transistor reference (a PMOS mirror output) stops conducting; a reference that forces current returns it to VDD there |
| D3, D2, D1, D0 | in | trim code, CMOS levels 0 / VDD (D3 the MSB); static, each loads its pin with a few fF |
| EN | in | 1 = on, 0 = standby; CMOS level (threshold near VDD/2), loads the pin with a few fF. EN = 0 turns off every bias branch, the cascode and the DAC (standby and wake below) |
| VDD | supply | 1.08 to 1.32 V; 20.2 pF of cmim from VDD to VSS inside the core |
| VSS | ground | ground and substrate tap, and the RF ground of RFIN and RFOUT |

Both RF pins sit at 0 V DC inside the macro and may be DC-blocked outside it. Each RF pin is the
drawn pad block `rfpad` (`layout/rfpad.py`, 85.8 x 78.1 um, `signoff/rfpad.toml`: DRC 0 errors, LVS
match by the kit's KLayout deck, CI): the kit's bond pad and its 2 kV diode pair. The 2 kV rating is
the kit cell's, from its cell library; no discharge was simulated here, and the pair assumes a path
from VDD to VSS for a positive zap (the chip's supply clamps; the macro has no rail clamp yet). The
pin reads 111.7 / 115.2 / 119.0 fF at 6 GHz with 0.7 to 0.8 ohm in series at ff_cold / tt / ss_hot
(padcap bench on the block's extracted netlist: 60.5 fF of pad and wiring, 21.7 + 33.0 fF of the
reverse-biased junctions at tt). The pad block sits inside the ladder's synthesis (its pad element,
`ladder_synth.py --pad`) and the output pi.

The core (drawn) holds the input and cascode devices, the load resistor, the output stage, the
bias mirror, the DAC and the supply decap. The input ladder, its VB1 decap, the inductors Ls
0.55 nH, L_L 3.6 nH, L_x 3.1 nH, Lf 2.5 nH and Lo 0.9 nH, the replica's source resistor and the RF
pad blocks stay at the top level, outside the drawn core (`circuits/brivane.spice`): the kit has no
inductor model, and these are lumped models with a Q of 8 (`circuits/ind_q8.spice`).

The LEF abstracts (`make lef`, `layout/lef.py` from the drawn GDS; build output, not committed):
`core.lef` (MACRO core, CLASS BLOCK, 264.11 x 386.43 um, 19 pins: each port of `circuits/core.spice`
on the metal that carries its label, with DIRECTION and USE from `layout/core.pins`, the rest of
Metal1 to TopMetal2 as OBS) and `rfpad.lef` (85.80 x 78.10 um, PAD, VDD, VSS); signoff's lef check
passes on both (CI).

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
A supply through a bond wire (1 nH and 0.3 ohm) was judged at tt and ff_cold (crossings, below).
Every RF figure takes VSS as the RF ports' own ground. Inductance shared between VSS and the ports'
ground, as a package's ground return adds, feeds the output back into M1's source and can bring mu
below 1, so such a return is not covered by these figures.

## Results per corner

At the held code (the production trim's code at 1.2 V, 27 C, then held), the corner's supply and
temperature, worst over 3.1 to 10.6 GHz unless a frequency is named. "mid" is mid-code 8.

| figure | limit | tt | ss_hot | ss_drop | ss_cold | ff_cold | source (run) |
|---|---|---|---|---|---|---|---|
| held code | | 5 | 6 | 5 | 5 | 4 | extracted (CI) |
| S11, worst in band (dB) | <= -8 (stretch -10) | -10.12 | -10.01 | -10.17 | -10.20 | -10.14 | extracted (CI) |
| S21, least in band (dB) | >= 5 | 8.34 | 6.28 | 5.66 | 8.30 | 9.53 | extracted (CI) |
| S21 at 6 GHz (dB) | | 10.11 | 8.50 | 8.78 | 9.36 | 10.74 | extracted (CI) |
| S22, worst in band (dB) | <= -10 (project row) | -11.72 | -11.83 | -10.39 | -12.06 | -11.55 | extracted (CI) |
| NF, band mean (dB) | <= 6 (stretch 5) | 4.12 | 5.40 | 5.29 | 3.66 | 3.24 | extracted (CI) |
| input P1dB at 6 GHz, mid (dBm) | >= -20 | -16.96 | -16.75 | -16.91 | -17.87 | -17.18 | extracted (CI) |
| input P1dB at 6 GHz, held code (dBm) | | -19.07 | -17.77 | -18.62 | -19.67 | -19.75 | extracted (CI) |
| stability mu, least 0.1 to 30 GHz | > 1 | 1.022 | 1.030 | 1.031 | 1.027 | 1.015 | extracted (CI) |
| tone gain in a power-up transient, mid (dB) | >= 5 (tt: 8.5 to 12.5) | 11.06 | 8.97 | 9.69 | 10.31 | 12.14 | extracted (CI) |
| start-up (ns) | <= 1000 | 62 | 71 | 81 | 83 | 55 | extracted (CI) |
| ringing after a step (dB) | <= -40 | -63.5 | -59.4 | -58.6 | -59.8 | -68.0 | extracted (CI) |
| pulse fidelity (records' pulse through S21) | aim 0.95 | 0.903 | 0.905 | 0.907 | 0.901 | 0.898 | extracted (CI, rf) |
| group delay max - min in band (ps) | | 120 | 121 | 137 | 106 | 120 | extracted (CI, rf) |
| group delay, band mean (ps) | | 149 | 151 | 152 | 148 | 147 | extracted (s2p 2026-12-24) |
| reverse isolation S12, worst in band (dB) | | -36.9 | -37.0 | -37.3 | -36.9 | -36.7 | extracted (s2p 2026-12-24) |
| model S21 at 6 GHz - core, magnitude (dB) | <= 0.5 | 0.017 | 0.036 | 0.041 | 0.026 | 0.012 | model vs extracted (CI) |
| standby supply current, EN low (uA) | <= 20 (tt: <= 2) | 0.17 | 0.56 | 0.50 | 0.12 | 0.08 | extracted (CI, wake) |
| wake, EN rising to the 6 GHz gain within 1 dB (ns) | <= 100 | 30.7 | 43.6 | 52.9 | 58.4 | 22.9 | extracted (CI, wake) |
| sleep, EN falling to the supply under 20 uA (ns) | <= 100 | 22.0 | 30.1 | 30.7 | 27.8 | 16.9 | extracted (CI, wake) |

Supply power at mid-code, tt, 1.2 V: 14.54 mW (limit 28 mW; tran bench, extracted, CI), of which
the bench's 50 uA reference is 0.06 mW. Mismatch: 30 of 30 samples of the slow part (1.2 V, 27 C)
trim to within 0.5 dB of 10 dB (limit 28 of 30; extracted, CI).

Beyond the five corners, the crossings configuration (`signoff/crossings.toml`, CI, extracted)
holds S11, S21, NF and mu at ff 1.08 V 105 C, ss 1.32 V 105 C, ss with bcs passives and ff with wcs
passives, and with a bond wire (1 nH, 0.3 ohm) in the supply at tt and ff_cold, where the ring row
holds too: least S21 5.77 dB (ff, 1.08 V, 105 C), worst S11 -10.03 dB (ss, bcs passives), worst NF
5.39 dB (ss, bcs passives), least mu 1.015 and worst ring -63.3 dB with the bond wire.

Typical band at the held code (tt, code 5, extracted, drawn pad blocks, s2p of 2026-12-24; the
worst in-band S11 there is -10.13 dB, between 5 and 6 GHz):

| f (GHz) | 3.1 | 4.0 | 5.0 | 6.0 | 7.0 | 8.0 | 9.0 | 10.0 | 10.6 |
|---|---|---|---|---|---|---|---|---|---|
| S11 (dB) | -10.51 | -12.25 | -10.40 | -10.16 | -10.74 | -12.00 | -13.97 | -15.69 | -15.39 |
| S21 (dB) | 10.26 | 11.05 | 10.63 | 10.11 | 9.72 | 9.51 | 9.41 | 9.06 | 8.33 |
| S22 (dB) | -11.73 | -18.54 | -29.24 | -18.28 | -14.94 | -13.77 | -13.25 | -12.78 | -12.76 |
| NF (dB) | 3.93 | 3.31 | 3.49 | 3.83 | 4.14 | 4.39 | 4.62 | 5.01 | 5.45 |

The input match is bounded by the gate: fitted as a series R-L-C over the band (R 28.5 to 29.1 ohm,
Ct 505 to 517 fF, ladder synthesis on the extracted core), a lossless ladder reaches at best a flat
|Gamma| of 0.28 (-11.0 dB) over 3.1 to 10.6 GHz (Bode-Fano); the ladder is centred at -10 dB with
the gain's droop weighed beside the noise.

## Trim

The production trim (`brivane/trim.py`) reads S21 at 6 GHz at 1.2 V and 27 C: both end codes first
(which gives the direction of the gain law), then a binary search of the 4-bit code, holding the
code whose reading is nearest 10 dB (at most 6 readings). It stops with an error on a missing or
non-numeric reading, on a flat table and on readings that are not monotonic in code order. The
code is then held across supply and temperature. The DAC adds 1.0 + 0.5 x code mA to the output
stage (code 8: 5.0 mA).

S21 at 6 GHz against the code at 1.2 V, 27 C, by corner's models (s2p of 2026-12-24, extracted, the
trim tables of `build/s2p/brivane_<corner>.json`; ss_drop and ss_cold load the same models and read
the same table, so one row):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | held |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.19 | 5.98 | 7.61 | 8.73 | 9.48 | 10.11 | 10.59 | 10.99 | 11.14 | 11.42 | 11.65 | 11.85 | 11.98 | 12.13 | 12.26 | 12.37 | 5 |
| ss_hot | 2.26 | 5.17 | 6.85 | 7.98 | 8.74 | 9.36 | 9.84 | 10.23 | 10.38 | 10.65 | 10.87 | 11.05 | 11.17 | 11.31 | 11.42 | 11.52 | 6 |
| ss_drop, ss_cold | 3.53 | 6.19 | 7.77 | 8.85 | 9.58 | 10.19 | 10.65 | 11.04 | 11.18 | 11.45 | 11.67 | 11.86 | 11.97 | 12.11 | 12.22 | 12.32 | 5 |
| ff_cold | 4.36 | 6.93 | 8.46 | 9.53 | 10.24 | 10.84 | 11.30 | 11.69 | 11.81 | 12.09 | 12.31 | 12.51 | 12.63 | 12.79 | 12.91 | 13.03 | 4 |

The slow part reaches 11.5 dB at code 15 and the fast part 4.4 dB at code 0, so every part trims
with margin on both sides of 10 dB; the steps next to the held codes are 0.4 to 0.7 dB.

![trim table](trim.png)

## Band curves

S11, S21 and S22 at the held code, the corner's supply and temperature (s2p of 2026-12-24,
extracted, drawn pad blocks at RFIN and RFOUT):

![S11](s11.png)
![S21](s21.png)
![S22](s22.png)
![NF](nf.png)
![group delay](group-delay.png)
![compression](compression.png)

Touchstone files of the extracted core at each corner and its held code: `make s2p` writes
`build/s2p/brivane_<corner>.s2p` (not committed; reference planes at the RFIN and RFOUT pins,
referred to VSS, in 50 ohm, with the drawn pad blocks inside them), with a JSON file of NF, trim
table, group delay and compression beside each.

## Linearity, group delay and pulse fidelity

From `make records` of 2026-12-24 (records; `doc/records.md` holds every figure and the method), on
the circuits of the s2p run (drawn pad blocks at RFIN and RFOUT). The records run on the model fitted
at each corner's held code; one point of each runs on the extracted core at the same corner and code,
so the model's error stands beside it ("model / core").

| record | tt | ss_hot | ss_drop | ss_cold | ff_cold |
|---|---|---|---|---|---|
| held code | 5 | 6 | 5 | 5 | 4 |
| IIP3 at 3.5 GHz (dBm), model | -10.88 | -9.96 | -12.07 | -10.85 | -11.20 |
| IIP3 at 6 GHz (dBm), model / core | -10.02 / -9.30 | -8.73 / -8.03 | -9.57 / -8.84 | -10.64 / -10.05 | -10.74 / -10.09 |
| IIP3 at 10 GHz (dBm), model | -8.98 | -7.32 | -7.39 | -10.18 | -10.17 |
| input P1dB at 3.1 GHz (dBm), model | -19.20 | -18.16 | -20.18 | -19.14 | -19.61 |
| input P1dB at 6 GHz (dBm), model / core | -19.01 / -19.06 | -17.75 / -17.77 | -18.61 / -18.64 | -19.64 / -19.67 | -19.74 / -19.77 |
| input P1dB at 10 GHz (dBm), model / core | -18.00 / -17.95 | -16.36 / -16.59 | -16.44 / -16.93 | -19.21 / -19.22 | -19.19 / -19.21 |
| input P1dB, least over the band (dBm), model | -19.95 | -19.05 | -21.06 | -20.00 | -20.27 |
| fidelity factor, least of 100 pulses, model | 0.902 | 0.906 | 0.908 | 0.901 | 0.896 |
| fidelity factor of pulse 5, model / core | 0.902 / 0.896 | 0.906 / 0.900 | 0.908 / 0.901 | 0.901 / 0.893 | 0.896 / 0.890 |
| pulse delay (ps), model / core | 96.6 / 96.6 | 99.6 / 99.6 | 103.4 / 103.4 | 96.3 / 96.4 | 93.8 / 93.9 |
| group delay, band mean (ps), model / core | 148.5 / 148.6 | 150.7 / 150.7 | 152.4 / 152.3 | 148.4 / 148.5 | 147.2 / 147.4 |
| group delay, max - min in band (ps), model / core | 119.8 / 120.0 | 121.4 / 121.5 | 136.7 / 136.6 | 105.6 / 105.9 | 120.1 / 120.3 |

- **IIP3**: two tones f and f + 100 MHz, equal available power per tone, the worse of the two IM3
  products. The model reads 0.6 to 0.7 dB lower than the core at 6 GHz.
- **P1dB across the band**: the model's tanh sits after the gain, so its input P1dB follows the
  gain; it agrees with the core within 0.05 dB at 6 GHz, where it is fitted, and within 0.5 dB at
  10 GHz. At the held code the model's in-band P1dB falls to -21.1 dBm (ss_drop, 4 GHz, where the
  gain peaks); the row p1db judges 6 GHz at mid-code only (-16.7 to -17.9 dBm, CI).
- **The ESD diodes' C-V**: the p1db bench with and without the four diodes (a scratch copy of the
  top level, extracted), run on the circuits before the drawn pad blocks (the ESD pairs in the top
  level with the 50 fF pad estimates; not rerun on the drawn pad blocks), read the mid-code input
  P1dB at -16.96 / -16.90 dBm (tt) and -17.74 / -17.65 dBm (ss_cold), the small-signal gain 0.09 dB
  lower with them: the diodes cost under 0.1 dB of P1dB at 6 GHz, about what their loading costs in
  gain. Both sit at or below zero bias (RFIN and RFOUT at 0 V DC) and a -17 dBm tone swings the pins
  by under 50 mV.
- **Pulses**: a Gaussian-windowed 6.85 GHz carrier (10 dB down at 3.1 and 10.6 GHz), one every
  2 ns, 100 pulses, 10 mV peak EMF behind 50 ohm. Fidelity factor 0.896 to 0.908 on the model, all
  100 pulses alike; 0.890 to 0.901 on the core (pulse 5 of a 5-pulse train). Pulse delay 94 to
  103 ps.
- **Group delay**: 147 to 152 ps band mean, 106 to 137 ps max - min over 3.1 to 10.6 GHz (highest at
  the band's low edge); model and core within 1.4 ps across the band at tt, ss_hot and ss_cold and
  within 4.2 ps at ss_drop and ff_cold.

## The behavioural model

`model/brivane.va` (compiled by OpenVAF: `make model`) holds, as its equations read: the input
port as a series resonator whose -10 dB points fl and fh are placed from where the core's S11 rises
through the S11 row's -8 dB; the gain a0 with four second-order sections (the poles and zeros of the ladder's
edges, the first stage, the shunt-peaked load and L_x, fitted together to the core's S21 from 1 to
18 GHz); an input noise e_n^2 = en_white + en_f2 (f / 6 GHz)^2 fitted to the core's noise figure
across the band; tanh compression fitted to the core's input P1dB at 6 GHz; the output as a
Thevenin source behind Re Z22; and the supply current. It is unilateral (S12 = 0) and its S22 is
real: use the Touchstone files for the output match and the reverse isolation. The model bench
(`brivane/modelbench.py`, row model_s21) fits it at each corner in the CI run and writes its card
(`brivane_fit.mod` in the run's folder).

The model as the records run of 2026-12-24 fitted it at each corner's held code (`make records`:
the model bench's fit, from the same block runs of the extracted core with the drawn pad blocks; its
card `brivane_fit.mod` in each corner's run folder, `build/records/<corner>/`). Model: the Verilog-A
model simulated in the bench's fixture; core: the extracted core in the same run. The input
resonator's band edges are read where the core's S11 rises through the S11 row's -8 dB and written
on the card as the resonator's own -10 dB points (fl, fh). The worst S21 difference over the band
and the band-mean NF of model and core are the model bench's comparisons (CI); the records run does
not make them, so they are not given here.

| corner | S21 at 6 GHz model / core (dB) | input P1dB at 6 GHz model / core (dBm) | a0 (dB) | fl / fh (GHz) | rout (ohm) | vsat (V) | en_white / en_f2 (V^2/Hz) | idd (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.09 / 10.11 | -19.01 / -19.06 | 17.13 | 3.38 / 12.95 | 62.4 | 0.355 | 1.91e-19 / 8.49e-20 | 10.69 |
| ss_hot | 8.46 / 8.49 | -17.75 / -17.77 | 15.15 | 3.38 / 12.85 | 58.0 | 0.328 | 2.77e-19 / 1.48e-19 | 10.12 |
| ss_drop | 8.73 / 8.77 | -18.61 / -18.64 | 14.77 | 3.37 / 12.85 | 50.1 | 0.284 | 2.33e-19 / 1.70e-19 | 9.78 |
| ss_cold | 9.34 / 9.36 | -19.64 / -19.67 | 16.56 | 3.36 / 12.89 | 64.8 | 0.310 | 1.71e-19 / 6.19e-20 | 8.94 |
| ff_cold | 10.75 / 10.74 | -19.74 / -19.77 | 17.91 | 3.39 / 13.01 | 64.0 | 0.358 | 1.42e-19 / 5.24e-20 | 11.31 |

The model's S21 at 6 GHz is within 0.012 to 0.041 dB of the core's (records). Its S22 is real and its
S12 zero: it does not carry the core's output match (S22 -10.4 to -12.1 dB worst in band, s2p of
2026-12-24) or its reverse isolation (-36.7 to -37.3 dB, s2p). Its compression is the output EMF's tanh,
so its input P1dB follows the gain across the band. Use the model for long records in the band; use
the Touchstone files for matching.

## Area and power

Drawn core: 264.1 x 386.4 um, 102 060 um2 by the LVS figure (`make layout`, DRC 0 errors with the
kit's KLayout deck and no place of its wide-line spacing rules M1.e/f and Mn.e/f by `make widespace`,
LVS match with Magic and Netgen, CI), with the standby switches in its bias rows. The DAC sits in two rows beside the output
device with OD on TopMetal1 and VSS between it and M3's gate; the supply decap's four plates lie under
the RF rows. Every DC path is sized from the kit's current densities at 105 C (`layout/density.py`:
Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, 0.4 mA a via, 0.3 mA a contact) for its largest
current at the corners (ff_cold; OD, VDD and VSS at code 15: 9.37 to 10.12 mA). The ladder and
the inductors add their own area outside the core (lumped models here; not drawn), and so do the
two drawn RF pad blocks (85.8 x 78.1 um each, `doc/rfpad-layout.png`).

![drawn core](core-layout.png)

Macro footprint with the parts outside the core drawn by the kit's PCells (`make footprint`,
layout/inductors.py; the generated table is `doc/footprint.md`): each lumped inductor as the kit's
octagonal inductor2, its inner diameter set so that the current-sheet expression of Mohan,
Hershenson, Boyd and Lee ("Simple Accurate Expressions for Planar Spiral Inductances", IEEE JSSC
1999, equation (2), octagon) gives the netlist's value (within 0.05 %), the trace 3 to 11 um wide
(the kit's default is 2 um) so that its estimated DC resistance (TopMetal2 11 mOhm/sq) stays within
the Q = 8 model's Rs, each with a 30 um keep-out ring (the PCell's own IND and filler-exclusion
region); the ladder's three cmim (C1 1.68 pF, C2 154 fF, the VB1 decap 8.45 pF); the two drawn RF
pad blocks (85.8 x 78.1 um each); the drawn core (264.1 x 386.4 um). Sum of the parts' areas:
436 293 um2, of which the eight inductors 313 653 um2 (72 %); no floorplan, routing or spacing between blocks is in it. The inductors' Q, self-resonance
and coupling are not simulated (no EM run): Q = 8 stays the model's assumption.

Supply power at mid-code (tt, 1.2 V): 14.54 mW (tran bench, extracted, CI). Supply current at
the held code (rf bench's operating point, extracted, CI): 10.7 mA at tt, 10.1 mA at ss_hot,
9.8 mA at ss_drop, 8.9 mA at ss_cold, 11.3 mA at ff_cold, the reference's 50 uA included (the
DAC's reference now runs at 200 uA: 0.15 mA more than before). Standby: 0.17 uA at tt, 0.56 uA at
most over the corners (above). The
cascode carries 5.4 to 7.0 mA over the corners (6.4 mA at tt), the output stage 1.0 + 0.5 x code mA
from the DAC.

## Standby and wake (pin EN)

EN = 1 is the amplifier as characterised above; EN = 0 is standby. Standby turns off every bias
branch, the cascode and the DAC (`circuits/bias.spice`, the EN buffer and switches beside the
devices they switch):

| DC branch (awake current at tt) | off-switch in standby | the switch's drop awake (tt / ss_hot / ss_drop / ss_cold / ff_cold) | against |
|---|---|---|---|
| IREF into its diode (50 uA) | XSI in series (NMOS, 40 um), opened; XPI ties the pin to VDD | 2.0 / 5.4 / 5.4 / 13.7 / 1.1 mV | the reference's compliance: IREF sits 0.60 V or more below VDD |
| the NMOS sinks (50 uA each; 200 uA for the DAC's reference) | none in the path: their gate line grounded (XNB) | - | - |
| the replica feed, its reference and the output stage's PMOS source (0.48 mA, rail VDDF) | XPF (PMOS, 480 um) in the rail | 2.1 / 2.8 / 2.8 / 2.3 / 1.5 mV | the feed's Vsd - Vsdsat: 237 / 82 / 51 / 58 / 386 mV left |
| VCAS's drop resistor R_C (25 uA) | XPC (PMOS, 40 um) in series; XNC grounds VCAS | 1.6 / 2.1 / 2.1 / 1.9 / 1.1 mV | M1's trough margin at ss_drop: VCAS 9.9 / 10.6 / 13.2 / 9.2 / 9.1 mV below VDD |
| the cascode M1-M2 and the replica (6.4 mA, 0.35 mA) | VCAS at VSS (M2 and M2R off); VB1 grounded (XNV) | - | - |
| the DAC (1 to 8.5 mA) | none in the path: its reference VBP pulled to VDD (XPD), which turns off the fixed source and every on bit through its gate switch | - | - |

The drops are a dev op on the schematic with an ideal 50 uA IREF at code 8 (design notes 38, 50);
with the switches, I(M1) moves -0.09 to -0.25 % against the circuit without them.

**IREF in standby.** With EN = 0 the macro opens IREF's path and ties the pin to VDD through a
1 um PMOS: a reference whose output is a PMOS mirror from VDD (as the wake bench models it) then
stops conducting, and its current is not in the standby figure; a reference that forces current
regardless returns it to VDD through that PMOS. Awake, the pin needs the usual 50 uA sunk, at 0.41 to
0.48 V (the diode and XSI).

**Nothing is held.** In standby every bias line is driven (VB1, VBPI and VCAS to VSS, VBP to VDD),
so the state after any sleep, however long, is the DC state, and a power-up with EN low reaches it
too: the wake figures hold for an unbounded sleep. The wake is a fast start: VB1's decap is 8.45 pF
(in the ladder), the replica feed turns on at once (its gate line parked at VSS behind the switched
rail), and the DAC's reference runs at four units (200 uA) against the bits' gate decaps.

**Figures** (wake bench, `brivane/wakebench.py` on `benches/wake.sp`, extracted, CI; the bench trims,
then runs a frame from the DC state with EN low at the held code and at code 15, and a 100 ns
power-up with EN low at the held code; a -30 dBm 6 GHz tone throughout; EN and the code pins through
1 kOhm with 100 ps edges; the reference a PMOS mirror output from VDD):

| figure | tt | ss_hot | ss_drop | ss_cold | ff_cold |
|---|---|---|---|---|---|
| standby supply current (uA), settled | 0.17 | 0.56 | 0.50 | 0.12 | 0.08 |
| the same 50 ns after a power-up with EN low (uA), still settling | 1.52 | 1.96 | 2.16 | 0.85 | 1.15 |
| wake at the held code, from the DC state / after a power-up (ns) | 29.8 / 29.7 | 41.0 / 40.7 | 50.3 / 50.1 | 56.9 / 56.6 | 22.7 / 22.7 |
| wake at code 15, from the DC state (ns) | 30.7 | 43.6 | 52.9 | 58.4 | 22.9 |
| sleep, to the supply under 20 uA (ns) | 22.0 | 30.1 | 30.7 | 27.8 | 16.9 |

Standby power at tt: 0.2 uW. The standby figure counts the macro's supply and the reference's
output current; the kit's ESD diodes at both pins are in it. Not yet in it: a rail clamp (the
macro has none) and the fast and hot corner (ff, 105 C), where leakage is largest; neither is a
corner of this specification's five.

## Standby: the largest input

With EN low the input stage is off (M1's gate at VSS through the ladder's L2 and Lg arms and VB1's
pull-down), so nothing damps the ladder's resonance with M1's gate and a strong signal at RFIN swings
the gate more than in operation. Criterion (the project's; the specification has none for standby):
M1's gate-source peak swing at most the top supply, 1.32 V (a thin-oxide device). Bench
`benches/standby_in.sp` (AC 3.1 to 10.6 GHz from a 50 ohm source, RFOUT into 50 ohm, IREF through
1 MOhm to VDD, the extracted core in the schematic top level; `signoff sim signoff/brivane.toml
standby_in --corner C --samples 0`):

| corner | gate / EMF, max | gate-source / EMF, max | largest available input | transient at that input |
|---|---|---|---|---|
| tt | 1.167 (4.44 GHz) | 1.302 (4.89 GHz) | 4.10 dBm | peak 1.229 V (-0.62 dB); largest \|vgs\| 1.348 V |
| ss_hot | 1.160 (4.50 GHz) | 1.297 (5.01 GHz) | 4.13 dBm | peak 1.227 V (-0.64 dB); largest \|vgs\| 1.341 V |
| ff_cold | 1.175 (4.35 GHz) | 1.307 (4.72 GHz) | 4.06 dBm | peak 1.227 V (-0.64 dB); largest \|vgs\| 1.350 V |

The gate-source swing exceeds the gate's own (Ls lifts the source in antiphase), so it sets the
figure; from the gate's swing alone it would read 5.0 to 5.1 dBm. The transient (8 ns at the worst
frequency and that power) reads the half peak-to-peak 0.6 dB under the AC figure and the waveform
lopsided (+1.11 / -1.35 V): M1 itself turns on over the positive half-cycles; a scratch run at tt
without the RFIN ESD pair read the same -0.69 dB, so the ESD pair does not clamp first (RFIN reaches
-0.74 to -0.84 V and +0.77 V). By the largest instantaneous |vgs| the figure is 0.2 dB lower: a
scratch copy of the ff_cold run at 0.2 dB less input (3.86 dBm) read the largest |vgs| 1.319 V.
**3.8 dBm** (available, at RFIN) is the datasheet's value, over the three corners run (tt, ss_hot,
ff_cold; ss_drop and ss_cold were not run).

## Unmet, open and not built

Every binding row of the specification is met at every corner on the extracted core in the kit's
cell form with the drawn pad blocks, and so are the model's agreement row, the project rows s22,
standby_tt, standby, wake and sleep, the pad block's c_pad and the stretch row s11_stretch (CI). `signoff/pending` holds the stretch row nf_stretch and the review findings A1 to A7 and B1
to B5, not built yet (their work orders were deferred), each with what is missing. Still open, with
no binding row behind them:
- **nf_stretch**, the stretch row of a band-mean NF <= 5 dB: 5.40 dB at ss_hot, 5.29 dB at ss_drop
  (it gates nothing; pending). Three recorded attempts on the cell form (Ls 0.45 nH with the ladder
  centred for noise, Rf 250 ohm, Ls 0.45 nH with S11 <= -9.6 dB) reached 5.11 dB at best and cost
  the output match row (`doc/design-notes.md`).
- **Spot NF at the band top**: above 8.8 / 8.7 GHz the NF passes 6 dB at ss_hot and ss_drop (7.00
  and 7.06 dB at 10.6 GHz, s2p of 2026-12-24); the row judges the band mean.
- **S21 >= 6 dB at every corner**, the revision's own aim: 5.66 dB at ss_drop (attempts in
  `doc/design-notes.md`); the row's 5 dB is met.
- **Pulse fidelity >= 0.95**, an aim: 0.898 to 0.907 (rf, CI), with 106 to 137 ps of group delay
  spread over the band.
- **Budgets** of the review with no row (`doc/design_review.rst`): the capacitance at X (121.8 fF
  in the schematic plus 93 fF of wiring, against 100 fF) and at OD at code 15 (152 fF plus 162 fF of
  wiring, against 150 fF).
- **The s11_stretch margin**: -10.01 dB at ss_hot against -10 dB, 0.01 dB.
- **The bias budget**: 729 uA with IREF at tt against about 0.5 mA (0.6 mA with the 1/18 replica):
  the DAC's reference at four units for the wake at code 15.
- **CI's time**: 31 min wall on 8 cores (the CI run of e6703f2) against its 30 min aim, set by the
  wake bench (README).
- **Not built here**: the inductors and the ladder are lumped models (Q 8), not drawn (their
  footprints are the kit's PCells in `make footprint`, no EM run); no rail clamp from VDD to VSS;
  the differential version is a later product. The review benches that probe devices by name (operating point, swing, gate
  noise, noise contributions) run on the schematic only.
