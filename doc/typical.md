# Brivane at the typical corner (first cut, schematic)

Typical process, 1.2 V, 27 C. Every figure is from the schematic (no layout yet); NF is with added
gate noise. Runs: **op** = `signoff sim signoff/brivane.toml op --corner tt` (also `make review`),
**rf** = `signoff sim signoff/brivane.toml rf --corner tt` (the rf bench's text lines).

## Operating point at mid-code (code 8), op

| device | size | Id | Vgs | Vds | Vdsat | gm |
|---|---|---|---|---|---|---|
| M1, input | 24 x 18 um / 0.13 um, rfmode=1 | 6.28 mA | 0.583 V | 0.376 V | 0.177 V | 71.7 mS |
| M2, cascode | 10 x 10 um / 0.13 um, rfmode=1 | 6.28 mA | 0.772 V | 0.595 V | 0.261 V | 41.5 mS |
| M3, output stage | 12 x 6 um / 0.13 um, rfmode=1 | 4.61 mA | 0.728 V | 0.728 V | 0.256 V | 30.7 mS |
| DAC MSB (80 units of 1.5 um / 0.15 um) | 120 um / 0.15 um | 3.69 mA | 0.752 V | 0.472 V | 0.306 V | 20.2 mS |

The DAC's voltages are source-referred magnitudes. X sits at 0.980 V, M1's drain at 0.385 V,
OD at 0.728 V; VB1 0.59 V. M3 carries 0.98 / 4.61 / 7.52 mA at codes 0 / 8 / 15 (1.0 + 0.5 code mA
nominal: the short DAC unit's channel-length modulation takes 8 to 10%). Supply power at mid-code
13.6 mW (tran bench, signoff run).

## Band at the trimmed code (code 4), rf

| f (GHz) | S11 (dB) | S21 (dB) | S22 (dB) | NF (dB) |
|---|---|---|---|---|
| 3.1 | -23.9 | 6.99 | -7.99 | 4.95 |
| 4.0 | -21.4 | 7.84 | -7.83 | 4.56 |
| 5.0 | -19.9 | 8.80 | -7.85 | 4.53 |
| 6.0 | -19.9 | 9.96 | -8.04 | 4.66 |
| 7.0 | -19.7 | 11.00 | -8.04 | 4.96 |
| 8.0 | -21.5 | 11.10 | -6.89 | 5.43 |
| 9.0 | -26.0 | 9.65 | -5.19 | 6.12 |
| 10.0 | -25.0 | 7.21 | -4.13 | 7.07 |
| 10.6 | -21.1 | 5.59 | -3.76 | 7.77 |

Band: S11 -19.6 dB worst, S21 5.59 dB least (at 10.6 GHz), NF mean 5.36 dB, mu 1.014 least from
0.1 to 30 GHz (at 0.1 GHz, where mu tends to 1/|S22| through the output coupling capacitor).
The gain peaks near 7.5 GHz and falls 4.4 dB from 6 to 10.6 GHz: the open tilt of R5.

## Trim table: S21 at 6 GHz against the code, op

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| S21 (dB) | 4.26 | 6.67 | 8.17 | 9.22 | 9.96 | 10.57 | 11.04 | 11.44 |

| code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| S21 (dB) | 11.59 | 11.86 | 12.08 | 12.27 | 12.39 | 12.52 | 12.62 | 12.71 |

Monotonic. The production search (`brivane/trim.py`) read codes 0, 15, 7, 3, 5, 4 and chose code 4
(9.96 dB, 0.04 dB from the target) (rf). The step from code 2 to 3 is 1.06 dB, over the plan's
0.8 dB from code 2 up; the trimmed parts land at codes 4 to 5, where the steps are 0.6 to 0.7 dB.
