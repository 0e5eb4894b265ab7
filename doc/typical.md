# Brivane at the typical corner

Typical process, 1.2 V, 27 C. Runs: **op** = `signoff sim signoff/brivane.toml op --corner tt
--schematic --samples 0` of 2026-12-24 on the circuits of the CI run of 334803c (the standby switches
in, EN high), on the **schematic** (it probes devices by name); **CI** = that CI run, on the
**extracted** core in the kit's cell form with the drawn pad blocks; **s2p** = `make s2p` of
2026-12-24 on the same circuits. NF is with the kit model's gate noise (igate bench, design review
V8). `make` prints the typical corner's rows from its own runs (README, Commands).

## Operating point at mid-code (code 8), op, schematic

| device | size | Id | Vgs | Vds | Vdsat | gm |
|---|---|---|---|---|---|---|
| M1, input | 18 x 18 um / 0.13 um, rfmode=1 | 6.44 mA | 0.606 V | 0.449 V | 0.189 V | 66.3 mS |
| M2, cascode | 14 x 10 um / 0.13 um, rfmode=1 | 6.44 mA | 0.734 V | 0.599 V | 0.236 V | 48.3 mS |
| M3, output stage | 14 x 6 um / 0.13 um, rfmode=1 | 4.94 mA | 0.724 V | 0.567 V | 0.254 V | 33.9 mS |
| DAC MSB (80 units of 1.5 um / 0.15 um) | 120 um / 0.15 um | 3.92 mA | 0.752 V | 0.633 V | 0.308 V | 21.6 mS |

The DAC's voltages are source-referred magnitudes. X sits at 1.055 V, M1's drain at 0.456 V, VCAS
at 1.190 V (9.9 mV below VDD, on purpose: design review V4, W1; 1.6 mV of it is the standby switch
XPC), the replica's cascode drain XR at 0.768 V; OD at 0.567 V. I(M1) / (18 I(replica)) = 1.012.
Margins over Vdsat: M1 261 mV, M2 364 mV, the replica feed 237 mV, the DAC 324 mV (op).

## Rows at tt (CI, extracted)

Held code 5. S11 -10.13 dB worst in band, S21 8.33 dB least, S21 10.11 dB at 6 GHz, S22 -11.73 dB,
NF 4.12 dB band mean, mu 1.022, input P1dB -16.97 dBm at mid-code and -19.06 dBm at the held code,
power 14.54 mW at mid-code, tone gain 11.06 dB at mid-code, start-up 62 ns, ring -63.5 dB;
standby 0.17 uA, wake 30.7 ns, sleep 22.0 ns. The band at the held code, point by point, is the
datasheet's table (s2p).

## Trim table: S21 at 6 GHz against the code

The datasheet's "Trim" section (s2p, every corner, extracted); the production search holds code 5
at tt.
