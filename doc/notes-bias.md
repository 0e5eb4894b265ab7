# Notes: bias mirror and trim DAC (revision after the first cut)

All figures are schematic. Each names its run: bench, corner (`signoff sim signoff/brivane.toml
BENCH --corner C --samples 0 --schematic`). The input stage, load and output stage are the
revision skeleton (M1 18 cells, M2 14 x 10 um, Ls 0.35 nH, L_x 4.5 nH, no Lf).

## Design failures (what failed, cause, fix)

1. **VCAS rode on VDD by accident** (first cut: 1.157 V at 1.2 V, its PMOS feed in triode).
   Cause: VCAS must sit within about 25 mV of VDD at ss_drop for M1 (below), which no saturated PMOS
   feed reaches. Fix: VCAS = VDD - 25 uA x R_C (rsil 280 ohm, XMN4 sinks the current), 2.4 pF cmim.
   Drop 8.3 / 8.4 / 11.1 / 7.3 / 8.0 mV at tt / ss_hot / ss_drop / ss_cold / ff_cold (op).
2. **The replica's cascode M2R sat in triode** (op, first cut: M2R Vds - Vdsat -31 mV at tt,
   -145 mV at ff_cold) with its drain on VB1 (0.61 V) while X sat near 0.96 V. Cause: with VCAS near
   VDD the replica's M1R drain is high, so M2R has no room between it and VB1. Fix: M2R's drain on
   XR, a level shift of 50 uA x 3.1 kOhm (rppd, 0.16 V) above VB1; the loop (XR -> R_SH -> VB1's
   decap -> M1R) is an integrator with XR's pole far above. XR - X: -198 / -78 / +11 / -39 / -322 mV
   (op; XR sits below X except at ss_drop). A 0.20 V shift (4 kOhm) put the PMOS feed 45 mV into
   triode at ss_drop (op) and I(M1) fell to 5.55 mA: the shift is the most that leaves the feed
   saturated at 1.08 V; at ff_cold M2R then sits 44 mV into triode (op), harmless (ratio 1.008).
3. **XRSR read 15.2 ohm, not 11.8** (first cut 2 um x 3.1 um: the rsil heads add 2 x 2.25 ohm).
   Fix: 4 um x 5.5 um, 11.85 ohm at tt (V(SR) 4.19 mV against V(S) 4.23 mV, op tt).
4. **I(M1) followed the PMOS finger width** (op tt: 8 fingers of 19 um gave I(rep) 387 uA, 20 um
   fingers 368 uA, 18 um 397 uA, with a 20 um reference): the model's current per um moves with
   the finger width. Fix: the feed's fingers equal the reference's. With l = 0.5 um I(M1) was
   6.69 mA at tt (the feed's Vsd 0.43 V against the reference's 0.72 V); l = 1 um gives 6.43 mA.
5. **trim.search returned code 0 for a flat table.** Fix: a flat table and readings that are not
   monotonic in code order among the taken codes raise TrimError naming the two codes
   (tests/test_trim.py, both directions). The rf bench's pad stand-in
   (tests/test_rfbench.py, three tests) now stops with "TrimError: codes 0 and 15: both read
   -6.045 dB, a flat table (no trim reach)": those tests fail until they expect it.

## Figures now (schematic)

op bench, mid-code 8 unless named:

| figure | tt | ss_hot | ss_drop | ss_cold | ff_cold |
|---|---|---|---|---|---|
| I(M1) mA | 6.43 | 5.91 | 5.90 | 5.38 | 7.07 |
| I(replica) mA | 0.354 | 0.325 | 0.323 | 0.299 | 0.390 |
| mirror_ratio | 1.009 | 1.009 | 1.016 | 0.998 | 1.008 |
| VDD - VCAS mV | 8.3 | 8.4 | 11.1 | 7.3 | 8.0 |
| M1 Vds - Vdsat mV (DC) | 259 | 122 | 116 | 128 | 394 |
| M2 Vds - Vdsat mV (DC) | 273 | 274 | 221 | 396 | 267 |
| mn0 / mn1 / mn2 / mn3 / mn4 mV | 221/328/264/426/1008 | 204/144/69/402/843 | 204/144/69/403/841 | 314/192/126/538/923 | 227/518/457/439/1162 |
| m2r / m1r mV | 82 / 245 | 201 / 116 | 233 / 116 | 360 / 124 | -44 / 367 |
| mpr / mp5 / mpd mV | 496/242/442 | 487/88/445 | 487/57/445 | 579/62/539 | 483/391/429 |
| DAC XP0, XPB3 mV (mid-code) | 166 | 11 | 11 | 48 | 320 |
| DAC, every bit at code 15 mV | 89 | -64 | -64 | -14 | 243 |
| V(OD) V | 0.728 | 0.738 | 0.738 | 0.775 | 0.717 |
| I(DAC) code 0 / 8 / 15 mA | 0.98/4.61/7.52 | 0.87/3.96/6.19 | 0.87/3.96/6.19 | 0.80/3.65/5.76 | 1.11/5.29/8.72 |
| C(OD) code 0 / 15 fF | 136 / 151 | 144 / 163 | 144 / 163 | 142 / 158 | 130 / 144 |

rf bench: mirror_ratio 1.0093 (tt), 1.0160 (ss_drop), I(M1) 6.43 / 5.90 mA.

swing bench (-20 dBm, 6 GHz; mid-code, then the held code; the held code is 15 at every slow corner
and at tt, 9 at ff_cold):

| figure | tt | ss_hot | ss_drop | ss_cold | ff_cold |
|---|---|---|---|---|---|
| M1 trough mV (mid / held) | 204 / 204 | 70 / 70 | 64 / 64 | 75 / 75 | 336 / 336 |
| M2 trough mV (mid / held) | 119 / 119 | 142 / 143 | 95 / 96 | 244 / 245 | 99 / 99 |
| DAC trough mV (mid / held) | 100 / 6 | -40 / -123 | -50 / -135 | -1 / -74 | 246 / 229 |
| X p-p mV, OD p-p mV (mid) | 353, 160 | 311, 127 | 295, 157 | 343, 127 | 384, 176 |

Trim tables (op, S21 at 6 GHz, codes 0..15, at the corner's VDD and temperature):
- tt: 0.16 3.16 4.86 5.99 6.75 7.36 7.83 8.21 8.38 8.64 8.85 9.03 9.14 9.27 9.36 9.45
- ss_hot: -2.08 1.09 2.86 4.02 4.80 5.40 5.84 6.18 6.33 6.53 6.67 6.78 6.82 6.86 6.87 6.86
- ss_drop: 0.94 3.61 5.17 6.21 6.91 7.45 7.85 8.17 8.29 8.47 8.59 8.69 8.72 8.74 8.74 8.72
- ss_cold: -2.27 1.00 2.81 4.00 4.79 5.41 5.87 6.24 6.41 6.64 6.82 6.96 7.04 7.12 7.17 7.20
- ff_cold: 1.39 4.20 5.79 6.86 7.57 8.16 8.61 8.98 9.12 9.38 9.60 9.79 9.91 10.05 10.17 10.28
At ss_hot and ss_drop the top codes fall (the DAC in triode), so a trim there would now stop with
TrimError; the production trim runs at 1.2 V, 27 C.

## Attempts at missed figures

- **W2, DAC compliance** (open). Needed: Vsd - Vsdsat >= 0 at the trough of OD's swing at mid-code
  and the held code at ss_hot, ss_drop, ss_cold; now -40 / -50 / -1 mV (mid-code) and -123 / -135 /
  -74 mV (code 15) (swing). Tried: every DAC unit and the VBP reference twice as wide (3 um /
  0.15 um): the DC margin at ss_drop rose 54 mV at mid-code (11 -> 64 mV) and 49 mV at code 15
  (-64 -> -15 mV), but C(OD) went to 275 / 296 fF at codes 0 / 15 (op, ss_drop; budget 150 fF).
  Not kept. A unit with the needed Vsdsat (about 0.15 V lower) would also take the DAC's Vov far
  below 0.25 V. The room has to come from OD's DC level: V(OD) about 0.15 V lower at code 15 and
  1.08 V (0.60 V instead of 0.74 to 0.78 V), for example M3's gate biased apart from OD (a cmim in
  Rf's branch, the gate fed from a replica of M3) or a wider M3 with a lower VGS (outstage).
- **W3, trim reach** (open; the gain ahead sets it). The current law stays 1.0 + 0.5 code mA:
  S21 saturates with M3's current (tt steps 3.0, 1.7, 1.1 dB over codes 0 to 3 and 0.09 to 0.26 dB
  over codes 8 to 15; 9.45 dB at code 15, op tt), so more current at the top buys little (0.2 dB/mA
  near 7 mA), and a higher code-0 current would add fixed units to OD (C(OD) already 151 fF at code
  15, tt) while a lower one makes the bottom steps larger still. At 1.2 V the DAC delivers 7.5 mA at
  code 15, not 8.5 (the units' channel-length modulation at Vsd about 0.47 V). The tt part
  reaches only 9.45 dB (held code 15, rf tt: trim_err_db -0.55), so the reach has to come from the
  gain ahead and from M3's gm.
- **C(OD) at the slow corners**: 163 fF at code 15 at ss_hot and ss_drop, 158 fF at ss_cold (op),
  over the 150 fF budget; 151 fF at tt.
- **mirror_ratio**: within 3 % at every corner (op). Its largest term at ss_drop (+1.6 %) is rsil's
  temperature coefficient in XRSR against ind_q8's temperature-free Rs.

## The planted fault

`tests/faults/dac_msb_lsb_swapped.patch` (MSB and LSB weights swapped in trim_dac), `[[fault]]`
fails = "spec:function". `patch -p1 --dry-run` applies. tran bench, tt, schematic: gain_db 8.28 dB
without the patch (function met, at least 5 dB; function_tt missed at 8.28 dB, at least 8.5, which
is why the fault does not aim at it), 2.86 dB with it (function missed).
