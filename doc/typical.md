# Brivane at the typical corner (revised design)

Typical process, 1.2 V, 27 C. Runs: **op** = `signoff sim signoff/brivane.toml op --corner tt
--schematic` (also `make review`), on the **schematic** (it probes devices by name); **rf** = the
rf bench's text lines in the CI run (`signoff run signoff/brivane.toml`), on the **extracted**
core. NF is with the kit model's gate noise (no top-up: igate bench, design review V8).

## Operating point at mid-code (code 8), op, schematic

| device | size | Id | Vgs | Vds | Vdsat | gm |
|---|---|---|---|---|---|---|
| M1, input | 18 x 18 um / 0.13 um, rfmode=1 | 6.44 mA | 0.606 V | 0.450 V | 0.189 V | 66.3 mS |
| M2, cascode | 14 x 10 um / 0.13 um, rfmode=1 | 6.44 mA | 0.735 V | 0.593 V | 0.236 V | 48.3 mS |
| M3, output stage | 14 x 6 um / 0.13 um, rfmode=1 | 4.94 mA | 0.725 V | 0.567 V | 0.254 V | 33.9 mS |
| DAC MSB (80 units of 1.5 um / 0.15 um) | 120 um / 0.15 um | 3.92 mA | 0.752 V | 0.633 V | 0.308 V | 21.6 mS |

The DAC's voltages are source-referred magnitudes. X sits at 1.050 V, M1's drain at 0.457 V, VCAS
at 1.192 V (8.3 mV below VDD, on purpose: design review V4, W1), the replica's cascode drain XR at
0.768 V; OD at 0.567 V, 0.158 V below M3's VGS (design review W2). I(M1) / (18 I(replica)) =
1.012. Supply power at mid-code 14.37 mW (tran bench, CI, extracted).

## Band at the trimmed code (code 7), rf, extracted

| f (GHz) | S11 (dB) | S21 (dB) | S22 (dB) | NF (dB) |
|---|---|---|---|---|
| 3.1 | -12.88 | 11.50 | -7.73 | 3.19 |
| 4.0 | -13.89 | 11.54 | -10.24 | 3.04 |
| 5.0 | -12.34 | 10.94 | -13.66 | 3.34 |
| 6.0 | -11.97 | 10.21 | -12.49 | 3.72 |
| 7.0 | -12.05 | 9.50 | -8.63 | 4.02 |
| 8.0 | -12.22 | 9.00 | -5.97 | 4.22 |
| 9.0 | -12.27 | 8.88 | -4.36 | 4.34 |
| 10.0 | -12.31 | 8.92 | -3.64 | 4.58 |
| 10.6 | -12.94 | 8.37 | -3.68 | 4.94 |

Band: S11 -11.97 dB worst, S21 8.37 dB least (10.6 GHz), tilt S21(10.6) - S21(6) -1.84 dB, NF
mean 3.87 dB, mu 1.021 least from 0.1 to 30 GHz and 1.032 from 2 to 30 GHz. S22 rises to -3.7 dB
at the band top (not a row).

## Trim table: S21 at 6 GHz against the code

Schematic (op, all 16 codes):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| S21 (dB) | 3.52 | 6.13 | 7.64 | 8.67 | 9.37 | 9.94 | 10.38 | 10.75 |

| code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| S21 (dB) | 10.91 | 11.16 | 11.37 | 11.56 | 11.68 | 11.82 | 11.93 | 12.04 |

Extracted (rf, the production search's readings in the order taken): code 0 1.83, 15 11.84,
7 10.21, 3 7.68, 5 9.22, 6 9.76 dB; the search holds code 7 (0.21 dB from the target). The
extracted core has less gain at the low codes than the schematic (the drawn OD and GM wiring),
so the typical part lands at code 7, against code 5 on the schematic.
