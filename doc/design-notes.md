# Brivane design notes

Each design failure met on the way: what failed, its cause, its fix; and each attempt at a figure
that missed. Figures name the run that made them and say whether the core was the schematic or
its extracted netlist (the drawn core, Magic, capacitance only). "Dev run" or "sweep" means a
scratch run made while designing whose deck is not kept; the committed benches named in
`doc/design_review.rst` repeat the figures that matter. The sections of the revision were written
block by block while the blocks were designed in parallel: each gives the figures of its own
runs at the time, and the last section gives the design as it stands.

# Revision after the first cut

## Revision: bias mirror and trim DAC (schematic)
All figures are schematic. Each names its run: bench, corner (`signoff sim signoff/brivane.toml
BENCH --corner C --samples 0 --schematic`). The input stage, load and output stage are the
revision skeleton (M1 18 cells, M2 14 x 10 um, Ls 0.35 nH, L_x 4.5 nH, no Lf).

### Design failures (what failed, cause, fix)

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
   (tests/test_trim.py, both directions). The rf bench's pad stand-in now carries a series
   resistor that falls with the code (tests/cases/brivane_pad.spice), so its table rises.

### Figures now (schematic)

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

### Attempts at missed figures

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

### The planted fault (first form; the fault now slips the layout too and aims at function_tt, see the last revision section)

`tests/faults/dac_msb_lsb_swapped.patch` (MSB and LSB weights swapped in trim_dac), `[[fault]]`
fails = "spec:function". `patch -p1 --dry-run` applies. tran bench, tt, schematic: gain_db 8.28 dB
without the patch (function met, at least 5 dB; function_tt missed at 8.28 dB, at least 8.5, which
is why the fault does not aim at it), 2.86 dB with it (function missed).

## Revision: input stage, ladder, load, L_x and output stage (schematic)
All figures are schematic, NF with added gate noise. "rf bench, C" is
`signoff sim signoff/brivane.toml rf --corner C --samples 0` on the tree at the named commit;
"sweep" is a scratch run of the same bench sequence (brivane.rfbench.figures on a copy of the
circuits with the values named, same corner headers), whose deck is not kept.

### Starting point (revision skeleton, b73323f)

rf bench, every corner (code held from 1.2 V, 27 C):

| corner | s11 max | s21 min | s21(6) | NF mean | tilt | code |
|---|---|---|---|---|---|---|
| tt | -9.98 | 5.62 | 9.50 | 4.60 | -3.88 | 15 |
| ss_hot | -9.35 | 2.63 | 6.88 | 6.12 | -4.25 | 15 |
| ss_drop | -9.57 | 3.74 | 8.77 | 5.70 | -5.03 | 15 |
| ss_cold | -9.82 | 4.16 | 7.33 | 4.28 | -3.17 | 15 |
| ff_cold | -10.62 | 5.51 | 9.17 | 3.78 | -3.67 | 8 |

Trim tables (6 GHz, 1.2 V, 27 C): tt code 0 / 8 / 15 = 0.22 / 8.44 / 9.50 dB; the ss_hot part
-2.28 / 6.65 / 7.62 dB (reach 2.9 dB short of 10.5 dB). Noise bench, ss_hot, code 8: back end
53 / 49 % of F - 1 at 6 / 10.6 GHz (Rf alone 28 / 21 %), M1 20 / 15 %, M2 10 / 19 %, input
network 12 %.

### Failures met and their causes

1. **L_x of 4.5 nH loses gain at the band top instead of peaking it** (probe: AC from the input
   port to X, Y, GM and RFOUT, tt, code 8). V(X) rises from 7.7 to 10.9 dB over 3.1-10.6 GHz but
   V(Y) falls from 6.6 to 1.8 dB: L_x (300 ohm at 10.6 GHz) works into the output stage's input,
   which is not a capacitance but about 118 ohm (G_Y 8.5 mS) in parallel with C_Y 104-112 fF
   (scratch AC drive of the output stage at Y, tt). The series-peaking section of the Wang and Yen
   amplifier ends in a capacitive gate; here the shunt-feedback stage damps it. Sweep, tt: tilt
   -5.4 / -3.9 / -3.3 / -4.0 / -5.0 dB for L_x 6 / 4.5 / 3 / 2.2 / 1.5 nH.
2. **C_X 130 fF** (scratch AC drive at X: M2's drain with R_L and wires, tt), over the 100 fF
   target; most is M2's drain (140 um). M2 at 100 um cuts it but pushes M1 toward its Vdsat with
   VCAS fixed by the bias block, and costs 0.8 dB of the slow part's reach and 0.4 dB of NF at
   ss_hot (sweep).
3. **The output stage gains less than 1 from M3's gate to RFOUT** (probe: 0.91 at 3.1 GHz, 0.79
   at 10.6 GHz, tt, code 8): gm3 is 25 mS at code 8 at ss_drop (72 um at 4 mA, Vgs 0.74 V, scratch
   op), so (gm3·Rf - 1)·50/(Rf + 50) is about 0.8 with Rf 190 ohm. Rf's own noise then leads the
   noise figure (noise bench).
4. **The ladder as synthesised for |Gamma| alone sat 0.3 to 0.4 dB of NF from the best one**
   (ladder_synth, the whole amplifier's noise parameters behind the ladder: first cut's ladder with
   Ls 0.35 nH predicts 5.62 dB at ss_hot, rf bench 5.60 dB). The NF-centred synthesis with S11
   <= -10.5 dB at every corner and the tt ripple <= 0.25 picks Ls 0.45 nH (predicted band-mean NF
   at ss_hot 5.44 / 5.32 / 5.43 / 5.64 dB for Ls 0.35 / 0.45 / 0.55 / 0.65 nH). rf bench sequence
   (sweep) with it: ss_hot NF 5.26 dB, S11 -11.1 dB worst.
5. **ngspice's `sp ... 1` reads the noise figure against a source at the circuit's temperature**:
   a 6.02 dB resistive pad gives NF = NFmin = 6.00 dB at 27 and at 105 C (scratch deck), where
   the IEEE figure at 105 C is 6.91 dB. ladder_synth scales Fmin - 1 and Rn by T/290 K; its
   prediction then agrees with the rf bench within 0.06 dB at ss_hot (5.32 predicted, 5.26 rf).
   The synthesis's two-port is at code 8, so at corners whose part trims far from code 8 it reads
   0.2 to 0.3 dB low (tt, code 4-5: 4.30 predicted, 4.48 rf).
6. **The no-Lf output stage cannot hold the band top at the corners whose part trims to a low code**
   (rf bench sequence, sweeps). The trim picks M3's current for 10 dB at 6 GHz at 1.2 V, 27 C; the
   parts with rsil at wcs (ss_drop, ss_cold) read about 2 dB more gain ahead of the DAC than the
   ss_hot part (rsil bcs: Rf and so the output stage's transimpedance 33 % lower) and land at codes
   3 to 4, where gm3 is low, the output stage's input resistance high and the L_x / C_Y peak
   sharp near 4 to 7 GHz: the response falls 5.4 dB from 6 to 10.6 GHz at ss_drop (code 4), 4.2 dB
   at ss_hot (code 11). At code 15 the same parts keep a band minimum of 6.2 to 7.0 dB (rf bench,
   s21_min_c15_db). Lowering the gain ahead of the DAC moves them up but takes the slow part's
   reach below 10 dB (attempt (c) below).
7. **The rf bench's `s11_lo_max_db` (2.9 to 3.5 GHz)** reads -9.1 to -9.8 dB at the hot and cold
   corners with the NF-centred ladder: the ladder's lower ripple edge sits at 3.0 GHz. Inside the
   row's band (3.1 GHz up) S11 is -10.1 dB or lower at every corner.
8. **ladder_synth's first cost used a 12-norm of |Gamma|**, which lets a 0.33 peak through under a
   0.30 limit: the first NF-centred result read S11 -9.7 dB at ss_hot. The cost now takes the
   band maximum at every corner and the tt ripple maximum.

### Final figures (schematic, tree at 9a88b38; NF with added gate noise)

rf bench (`signoff sim signoff/brivane.toml rf --corner C --samples 0`), code held from 1.2 V, 27 C:

| corner | s11 max | s21 min | s21(6) | NF mean | tilt | code | mu min | I(M1) |
|---|---|---|---|---|---|---|---|---|
| tt | -10.89 | 5.84 | 9.95 | 4.36 | -4.12 | 5 | 1.0132 | 6.45 mA |
| ss_hot | -10.12 | 5.32 | 9.58 | 5.40 | -4.25 | 11 | 1.0189 | 5.91 mA |
| ss_drop | -10.25 | **4.08** | 9.45 | 5.32 | -5.37 | 4 | 1.0198 | 5.98 mA |
| ss_cold | -10.80 | **4.35** | 8.03 | 4.04 | -3.68 | 4 | 1.0164 | 5.60 mA |
| ff_cold | -12.01 | 5.62 | 9.52 | 3.62 | -3.90 | 3 | 1.0091 | 7.10 mA |

Trim tables (6 GHz at 1.2 V, 27 C, the corner's process; rf bench trim lines, full table from the
same sequence in a sweep): tt code 0 / 8 / 15 = 4.15 / 10.84 / 11.81 dB (lands at code 5);
ss_hot part 2.55 / 9.47 / **10.35 dB** (code 11; target >= 10.5 at code 15); ff part
**5.69** / 11.98 / 12.98 dB (code 3; target <= 9.5 at code 0: met). Steps where parts land
(codes 3 to 11): 0.15 to 0.65 dB; 0.9 to 1.3 dB below code 3 (ff part lands at 3: the step from
2 to 3 is 0.90 dB).

p1db bench (`signoff sim ... p1db --corner C`, mid-code): -16.68 / -16.58 / -17.39 / -17.63 /
-16.25 dBm at tt / ss_hot / ss_drop / ss_cold / ff_cold. At the held code (scratch copy of the
p1db deck with the code pins at the rf bench's held code, same trim): tt (5) -18.83, ss_hot (11)
-15.33, ss_drop (4) **-19.96**, ss_cold (4) **-20.51**, ff_cold (3) **-20.05 dBm**.

tran bench, tt: pdc_mw 13.96 mW, gain_db 10.69 dB, settle_ns 241 ns, ring_db -117.7 dB.

noise bench, ss_hot, code 8 (share of F - 1, 6 / 10.6 GHz): back end 43 / 36 % (Rf 25 / 11 %,
DAC MSB 8 / 12 %, M3 8 / 11 %), M1 21 / 22 %, M2 16 / 26 %, input network 14 / 10 %, load 5 / 3 %.
NF 4.85 / 7.51 dB at 6 / 10.6 GHz.

C_X and C_Y (scratch AC drive, tt, code 8; X side: M2's drain, R_L to an AC ground at P and CwX;
Y side: the output stage with the DAC and RFOUT on 50 ohm): C_X 126 fF (3.1 to 10.6 GHz), C_Y
157 / 134 / 129 fF at 3.1 / 6.85 / 10.6 GHz with G_Y 6.3 to 7.0 mS; ss_drop C_Y 136 / 129 /
125 fF. Both over the 100 fF target.

With the first extraction's M1/M2 wiring added to lna_in (sweep, the same capacitors as
ladder_synth's EXTRACTED_M1M2, Cw* removed; an estimate of the drawn input devices, not an
extracted run): S11 <= -10.86 dB (ff_cold), NF 5.45 / 5.36 dB at ss_hot / ss_drop, band minimum
4.14 dB (ss_drop) / 4.06 dB (ss_cold), the ss_hot part's reach 10.97 dB at code 15.

### Lf (series peaking in Rf's branch): still needed

Sweeps of the rf bench sequence with Lf as an ind_q8 between Rf and GM (scratch copy: Rf rsil
w=1u l=26.6u from OD to F, Lf 4 nH from F to GM; L_x 3 nH, L_L 2.6 nH, the rest as at 9a88b38):

| corner | s11 max | s21 min | NF mean | tilt | code |
|---|---|---|---|---|---|
| tt | -10.65 | 7.34 | 4.45 | -1.50 | 4 |
| ss_hot | -9.93 | 6.26 | 5.67 | -1.72 | 6 |
| ss_drop | -10.05 | 5.54 | 5.66 | -3.23 | 4 |
| ss_cold | -10.61 | 5.85 | 3.97 | -0.83 | 4 |
| ff_cold | -11.67 | 7.94 | 3.54 | -1.29 | 3 |

The ss_hot part reaches 11.56 dB at code 15; ff part 5.61 dB at code 0. With the drawn M1/M2
wiring estimate: band minimum 4.99 dB (ss_drop), NF 5.83 / 5.81 dB: the ladder was not re-centred
for this variant. With the previous ladder (Ls 0.45 nH, M3 72 um, Rf 190 ohm, Lf 4 nH): band
minimum >= 5.97 dB at every corner, tilt -0.44 dB at tt, NF 5.38 / 5.35 dB at ss_hot / ss_drop.
Lf raises the feedback branch's impedance at the band top, so the output stage's input
resistance rises there and L_x's peak moves up. It needs two core ports (F and GM); the
outstage would then be `Y OD RFOUT F GM VSS` with Rf from OD to F. The values above are a start,
not a centred design.

### Attempts at missed targets

**s21 >= 6 dB (row limit 5 dB) at ss_drop and ss_cold** (best 4.08 / 4.35 dB, rf bench).
- (a) Coordinate search of R_L, L_L, L_x, Rf, M3, M2, C_c1 scored at tt, ss_hot, ss_drop (sweep,
  35 points, ladder of the first cut): best band minimum at ss_drop 4.08 dB.
- (b) 40 random points then coordinate search over the same values at tt, ss_hot, ss_drop, ss_cold
  with the NF-centred ladder (Ls 0.45 nH, 77 points): best 4.49 dB at ss_drop with the slow part
  at 10.24 dB (code 15); 5.01 dB only with the slow part's reach at 9.26 dB (trim_yield lost).
- (c) Less gain ahead of the DAC with the final ladder (Rf 36 / 34 / 32 um with L_L 3.3 / 3.6 /
  3.9 nH): ss_drop 4.75 / 4.82 / 4.80 dB, the slow part then reaches only 9.5 to 9.6 dB.
- Also tried: M2 100 um (C_X 98 fF): 4.38 dB; a 2 mA fixed DAC source (scratch of the bias
  block's trim_dac): 4.32 dB; Rf in rppd (flat in temperature): 3.53 dB. Three attempts miss:
  stopped. Best figure 4.08 dB (ss_drop) with the reach kept; Lf is the fix (table above).

**S21(10.6) - S21(6) >= -2 dB at tt** (best -4.12 dB, rf bench, tt).
- (a) L_x and L_L sweeps (first sweep: L_x 0.5 to 6 nH, L_L 2 to 5 nH): best -2.5 dB at L_L
  2.5 nH, with the slow part's reach at 5.3 dB; -3.3 dB at L_x 3 nH.
- (b) The coordinate searches above: -4.0 to -4.3 dB wherever the reach was kept.
- (c) Less capacitance: M2 100 um and M3 60 um: -3.8 dB, reach 9.5 dB. Stopped; Lf gives -1.5 dB.

**C_X <= 100 fF and C_Y <= 100 fF** (126 fF and 129-134 fF). (a) M2 100 um: C_X 98 fF, NF +0.4 dB
and reach -0.8 dB at ss_hot; (b) M3 72 um: C_Y 111-115 fF, reach -0.35 dB; (c) M3 60 um with
Rf 44 um: reach 9.5 dB. Stopped: every step toward 100 fF costs the slow part's reach.

**The slow part's reach >= 10.5 dB at code 15** (10.35 dB schematic; 10.97 dB with the drawn
M1/M2 wiring estimate). (a) M3 84 um: 10.59 dB with the Ls 0.45 nH ladder; (b) the Ls 0.55 nH
ladder (centred on the drawn devices) took 0.5 dB of gain, L_L 3.3 nH gave 0.5 dB back; (c) Rf
46 um: 10.79 dB, band minimum at ss_drop 3.45 dB. Not stopped by count but traded against (a)
of the s21 target; the typical part lands at code 5, not mid-code, for the same reason (the
spread from the rsil corner is about 2 dB at 1.2 V, 27 C, and codes 8 to 15 add only 1 dB).

**P1dB at the held code >= -20 dBm** (-19.96 / -20.51 / -20.05 dBm at ss_drop / ss_cold / ff_cold,
held codes 4, 4, 3). (a) M3 72 / 96 um instead of 84 um (same held codes): -20.49 / -20.43 dBm at
ss_cold, -20.10 / -19.96 dBm at ff_cold (scratch copy of the p1db deck): M3's width moves it by
0.1 dB. Cause: the parts that trim to codes 3 and 4 run M3 at about 3 mA; the fix is the same as
for the band minimum (parts landing higher, or Lf). One attempt; mid-code meets the row at every
corner (-16.3 to -17.6 dBm, p1db bench).

## Revision: the drawn core (extracted)
All figures here are **extracted** (Magic, C only, `signoff/core.toml` or a probe configuration
under /tmp) unless marked schematic. Script: `layout/core.py` (`make layout`), plot:
`layout/plot.py` (`make layout-png`, `doc/core-layout.png`).

### What is drawn
- RF rows: M1 as 18 rfnmos cells (18 um / 0.13 um, 10 fingers each), the replica M1R one such
  cell at the row's right end, with dummy cells (all terminals on VSS) at the row's left end,
  between M1 and M1R and right of M1R; all cells in one orientation, guard rings shared between
  neighbours (pitch = cell width - 0.38 um). M2 (14 cells of 10 um, 4 fingers) in the row above,
  its sources on the same Metal4 strap as M1's drains (the cascode node), M2R above M1R with a
  dummy between. M3 (12 cells of 6 um, 3 fingers) in a third row with a dummy at each end.
  In each cell the source strips join a Metal3 bar on the strips' left half that runs down into
  the source strap, the drain strips a bar on the right half that runs up into the drain strap;
  the gate ring is tapped under the drain bar (M1) or over the source bar (M2, M3).
- Straps (Metal4, 3 um wide): G, S, cascode node, X, VCAS for the input stage; SR, DR, VB1 for
  the replica in lanes beside M1's straps; VSS, OD, GM for M3.
- DAC: 17 units of 15 um / 0.15 um in 10 fingers (one unit = one LSB) in one row, common
  centroid about the middle unit: DUM B3 B2 B3 B1 B3 B2 B3 P0 B0 P0 B3 B2 B3 B1 B3 B2 B3 DUM
  (every bit's centroid on the centre unit), with ntap1 ties between unit groups, mirrored.
  LVS merges the parallel units back into XP0 and XPB0..3.
- Switch/bias PMOS row, NMOS row, the signal passives (C_c2, Rf, C_c1, R_L; rsil with b=0 and
  the PCell's own l, all vertical; every cmim's top plate on the signal side: Y, OD, VBP, VCAS,
  VBPI, G0..G3), two rows of decaps. Every pin rises on a Metal3 stub to a Metal4 track of its
  row's channel; Metal5 risers on the right join the rows and carry the 16 port labels.
- One ground: VSS ties the substrate through the RF guard rings and ptap1s; VDD ties the NWells.

### Order of work and extracted figures
1. M1 + M2 alone (probe cell lna_in, DRC clean, LVS match):
   Cgg of M1 473 fF schematic -> 564 fF extracted (+19 %),
   C on S 236 -> 483 fF, cascode node 404-413 -> 542 fF, X 108 -> 158 fF (ngspice .ac at 1 and
   6 GHz, tt, 6.0 mA, each node with the others at AC ground).
2. Whole core: DRC 0 errors, LVS match, first full `signoff run signoff/core.toml` (commit
   after "signoff/core.toml ..."): s11 at tt -8.48 dB, ss_hot -7.9992 dB (misses -8 by 0.001 dB),
   ff_cold -8.93 dB; S21 falls from 9.6 dB at 7 GHz to -16.6 dB at 10.6 GHz (tt, rf bench,
   extracted): the pi section X - L_x - Y loses its top with the extra capacitance on X, Y and OD.
3. Placement change (signal passives next to the RF rows, R_L nearest the risers, supply risers
   between X and Y and between GM and OD, signal tracks at 2 um pitch): Magic's wiring C per net
   from the extracted netlist, first layout -> second:
   | net | first | second | main parts (second) |
   |---|---|---|---|
   | X | 160 fF | 115 fF | 50 fF to the cascode node and 30 fF to VCAS inside M2's RF cells, 19 fF VSS, 11 fF VB1 |
   | Y | 54 fF | 17 fF | |
   | OD | 243 fF | 180 fF | 62 fF VDD and 58 fF VSS (DAC drains, M3, straps), 29 fF GM |
   | GM | - | 103 fF | |
   | G | 171 fF | 163 fF | inside the RF cells mostly (see step 1) |
   | S | 229 fF | 213 fF | |

4. Last full `signoff run signoff/core.toml` on that layout: **SIGNOFF PASS** (lock, drc, lvs,
   pex, spec, faults; 2 min 05 s wall). Core area 64 430 um2 (239.5 x 269.0 um). rf bench on the
   extracted core (figures as printed):
   | corner | s11 (row, <= -8) | S21 6 GHz | S21 least | tilt | NF mean | mu | code |
   |---|---|---|---|---|---|---|---|
   | tt | -8.68 dB | 9.79 dB | -0.38 dB | -10.2 dB | 4.40 dB | 1.0138 | 15 |
   | ss_hot | -8.17 dB | 6.80 dB | -3.89 dB | -10.7 dB | 6.00 dB | 1.0192 | 15 |
   | ff_cold | -9.18 dB | 9.89 dB | 0.16 dB | -9.7 dB | 3.53 dB | 1.0095 | 9 |
   The same bench on the schematic (`signoff sim signoff/core.toml rf --corner tt --schematic`):
   s11 -10.20 dB, S21 least 6.05 dB, tilt -3.3 dB, NF mean 4.61 dB, code 15.
   Run time of one extracted rf run (558 extracted MOS, one per finger, dummies included; 293 C):
   37 s at tt (two trim points), 43 s at ss_hot, 119 s at ff_cold (six trim points), the three
   corners in parallel; the schematic rf run at tt took 1.6 s.
   The layout fault (`tests/faults/layout_dac_gate.patch`, bit 2's units on G1) fails lvs.

### Design failures
- First DRC: off-grid vias (cut positions rounded one by one; Python's round-half-even moved
  some by 5 nm): fixed by snapping an array's origin once and stepping by the pitch.
- V3.b1: via arrays of more than 3 x 3 need 0.29 um spacing: large arrays now use it.
- M3.b at the cascode strap: M1's drain bars (from below) and M2's source bars (from above) met
  on Metal3 at different x: bars from below end in the strap's lower half, bars from above in
  its upper half.
- NBL.a at the first ntap1 of a tall PMOS row: the deck generates a buried layer inside wide
  NWell (NWell shrunk by 1 um), whose edge cut a notch into the tap's own nBuLay: the taps sit
  1 um inside the row's NWell so the generated layer covers the tap's nBuLay.
- LU.a (P+ within 20 um of an NWell tie): ntap1s every 12 um in the PMOS row, between unit
  groups in the DAC row.
- M1.d / M2.d (min area) at the narrow VCAS diode's strips and at rsil heads: larger pads.

### Open
- s11 passes on the extracted core, but with 0.17 dB of margin at ss_hot (-8.17 dB).
- S21 least and the tilt miss badly on the extracted core (S21 -3.9 dB at 10.6 GHz, ss_hot;
  tilt -10 dB against -3.3 dB schematic at tt): rows of signoff/brivane.toml (s21, nf) once the
  core's layout key is set there.
- The band top on the extracted core: C on X and OD is over the block budgets (C_X <= 100 fF,
  C(OD) <= 150 fF with the devices); most of X's share is inside the kit's RF cells of M2 (the
  interleaved strips under the gate ring), so the re-centring has to come from the front end
  (M2's cell count, L_x, L_L) on the extracted netlist, as the architecture's "Extraction" says.

### Second pass
All figures extracted (Magic, C only) at the commits named, unless marked schematic.

#### Order of work
1. The revised circuits drawn on the first pass's floorplan (commit e10ff1d): SIZES and the
   drawing follow bias.spice (XM2R's drain on XR, XRSH rppd XR-VB1, XMN3, XMN4, XMPR 40u/1u,
   XMP5 320u/1u ng=8, XRC rsil VDD-VCAS; XMC and XMPC gone) and outstage.spice (XCf on F, XRB
   rppd OD-GM, XMU 40u/2u into GM). `rsil()` draws rppd too. DRC 0, LVS match. rf bench, tt:
   s11 -8.64 dB, S21 least -1.60 dB, tilt -10.18 dB, NF mean 4.83 dB, code 15 (40 s).
   Wiring C: X 112, GM 159, OD 188, G 163, S 213, Y 13, F 26, RFOUT 46 fF.
2. RF floorplan (commit b936271): an RF column at the core's left edge. GM's and OD's Metal5
   risers (OD 2 um wide for the DAC's current) stand just left of M3's straps, which now end at
   M3's last cell; C_c2 and C_c1 sit left of the column, C_c2's top plate on OD's riser by a short
   Metal5 bar and RFOUT's port on its bottom plate's strip, C_c1's bottom plate on GM's riser
   (Metal4 under OD's riser) and Y's port on its top plate's island. G and S end at M1's cells
   with their ports on Metal5 pads over the straps' left ends; the cascode node has no riser any
   more; R_L stands left of the VSS spine, its top head level with X's strap and joined to it by a
   3 um Metal5 bar that carries X's port, P's port on its bottom head. The DAC row sits right above
   M3 (OD's 2 um track to the column), then the feedback row (XMU in its own NWell between stacked
   ties, R_B, Rf, C_f; F stays in the row). Bias and code nets keep the risers on the right.
3. The DAC units' drain bus at the bottom of each unit, away from the gate bars (OD 174 -> 173 fF).

#### Wiring C per net (Magic's Cw at the net)
| net | first pass, old circuits | step 1 | step 2-3 | main parts now |
|---|---|---|---|---|
| G | 163 | 163 | 145 | 69 VSS, 58 S, 18 cascode node (inside M1's cells) |
| S | 213 | 213 | 185 | 118 cascode node, 58 G (inside M1's cells) |
| X | 115 | 112 | 88 | 50 cascode node, 30 VCAS (inside M2's cells), 7 VSS |
| Y | 17 | 13 | 9 | C_c1's top-plate island |
| GM | 103 | 159 | 120 | 72 VSS (C_c1's and C_f's bottom plates about 30, M3's gate strap and riser), 30 OD (M3's cells) |
| F | - | 26 | 16 | |
| OD | 180 | 188 | 173 | 62 VDD (DAC strips and buses over NWell), 51 VSS (M3's cells, track, riser), 30 GM, 10 G3 |
| RFOUT | - | 46 | 30 | 24 VSS: C_c2's bottom plate |

#### Figures (commit after "the DAC units' drain bus ...")
`signoff run signoff/core.toml`: **SIGNOFF PASS** (lock, drc, lvs, pex, spec, faults; 64 s wall).
Area 84 315 um2 (278.8 x 302.4 um; first pass 64 430 um2). rf bench on the extracted core:
| corner | s11 | S21 6 GHz | S21 least | tilt | NF mean | mu | code |
|---|---|---|---|---|---|---|---|
| tt | -8.82 dB | 8.78 dB | 3.23 dB | -5.55 dB | 4.48 dB | 1.022 | 15 |
| ss_hot | -8.28 dB | 5.91 dB | -0.73 dB | -6.64 dB | 6.25 dB | 1.031 | 15 |
| ff_cold | -9.33 dB | 9.64 dB | 4.71 dB | -4.93 dB | 3.50 dB | 1.015 | 15 |
Schematic at tt (`signoff sim signoff/core.toml rf --corner tt --schematic`): s11 -10.17 dB,
S21 least 5.62 dB, tilt -3.52 dB, NF mean 4.86 dB. One extracted rf run at tt: 46 s (560
extracted MOS, 299 C); the three corners in parallel in the signoff run: 61 s.

#### Design failures
- LU.a in the PMOS row: XMP5's and XMPR's 40 um fingers left P+ more than 20 um from the row's
  ties (1 um taps at the row's foot): the ties are stacked three high (1, 19.5, 38 um).
- TM1.b between C_c2's top-plate strip and C_c1's plate stacked above it (1.6 um): 2.0 um.

#### Open
- The band top still falls on the extracted core (tilt -5.5 dB at tt against -3.5 dB on the
  schematic): what is left on X, G, S, the cascode node and half of OD and GM sits inside the kit's
  RF cells (strip-to-strip and gate-ring coupling) and the DAC's PMOS strips, which no floorplan
  removes; the re-centring (M2's and M3's cell counts, L_x, L_L) belongs to the front end, on the
  extracted netlist. X is 88 fF wiring, under C_X's 100 fF only before M2's own drain C is added.
- GM carries both C_c1's and C_f's bottom plates (about 30 fF of its 72 fF to VSS): outstage.spice
  puts C_f's top plate on F; with the top plate on GM, F would take that plate instead.
- EM: the kit's current-density table is in a PDF that cannot be read on this machine; X's strap
  (Metal4 3 um) and feed bar (Metal5 3 um), OD's track (Metal4 2 um) and riser (Metal5 2 um) were
  sized with 1 mA/um assumed, which leaves OD's track at code 15 (8.5 mA) over it: to check.
- The DAC stays a 1-D common-centroid row (OD's track about 150 um); a folded 2-D array with a
  shared drain bus would halve that track (about 8 fF by hand estimate).
- s11 at ss_hot is -8.28 dB (limit -8): 0.28 dB of margin.

## Revision: centring on the extracted core, benches and the bias of the output stage

Figures marked extracted come from the rows' benches on the drawn core's extracted netlist
(`signoff sim signoff/brivane.toml BENCH --samples 0`, core with its `layout` key); "sweep" is a
scratch run of the same circuit and extracted core with top-level values varied (deck not kept).

1. **Induced gate noise referred to the wrong capacitance** (design review V8). The first cut took
   Cgs as Im(i_s)/w at the source (207 fF for the 18-cell M1 at tt, overlaps and fringe included),
   which read the kit PSP model's delta as 0.77 to 0.94 and led to the Fig. 19 top-up. Referred to
   the intrinsic Cgs at the bias point (the model's operating-point cgs, 108 to 127 fF), delta is
   2.55 to 2.64 at the five corners and rises as f^2 within 0.03 % (igate bench, `make review`):
   the kit's induced gate noise is present. Fix: the top-up (circuits/igate_fig19.spice) is gone;
   every NF figure is with the kit model's gate noise.
2. **The DAC's compliance cannot come from the DAC** (W2; the bias notes below: a unit twice as wide
   gains 54 mV and doubles C(OD)). Cause: Rf carried the stage's DC feedback, so V(OD) = VGS3.
   Fix: C_f in Rf's branch, R_B (6.3 kOhm) from OD to GM as the DC feedback and a PMOS source
   (XMU, 40 um / 2 um from VBPI) pushing about 32 uA into GM, so V(OD) = VGS3 - 0.2 V. A first
   try with a resistor from VDD to GM made the shift grow with VDD and took M3 into triode at
   ff_cold (-143 mV at the trough, swing bench); a 20 um / 1 um PMOS read 64 uA where the 40 um
   reference reads 47 uA (the model's width dependence: 5 um read 20 uA), so XMU keeps the
   reference's 40 um width at twice its length.
3. **The band top collapsed on the extracted core** (tilt S21(10.6) - S21(6) -10.2 dB at tt against
   -3.3 dB on the schematic, first layout, extracted rf bench). Cause: wiring and RF-cell
   capacitance on X, GM and OD (115, 103, 180 fF) loading the X - L_x - Y section, whose far end is
   the output stage's low Miller input resistance (about 150 ohm). Fix, in three steps: the RF
   floorplan of the second layout pass (X 88, GM 120, OD 173 fF; tilt -5.5 dB); Lf, the series
   peaking inductor in Rf's branch, back at the top level with two core ports (F, GM), which the
   front-end notes below had shown was still needed on the schematic; then L_L, L_x and Lf swept
   on the extracted core (sweep, tt and ss_hot at code 15, then ss_drop at code 8): without Lf the
   best was S21 least 7.2 dB at tt but 4.1 dB at ss_hot; with Lf 3 to 5 nH, L_x 2.5 to 3.5 nH and
   L_L 2.6 to 4.8 nH the hot corners keep 5.7 to 8.1 dB. Chosen: L_L 4 nH, L_x 3.5 nH.
4. **Parts trimmed to codes 4 to 5, and P1dB at the held code fell below -20 dBm** (p1db bench,
   extracted, Lf 3 nH: -20.74 dBm at ss_cold, -21.20 dBm at ff_cold at held codes 5 and 4, with
   -19.1 and -18.9 dBm at mid-code). Cause: the gain ahead of the DAC put the typical part near
   code 5, where M3 runs at about 3.5 mA and the output stage compresses first. Fix: Lf 2.5 nH
   (0.7 dB less gain ahead): the parts land at codes 5 to 9 (rf bench and trim_yield, CI, extracted),
   and P1dB at the held code is -19.6 dBm or more at every corner (p1db bench, CI).
5. **The ladder centred on the schematic with estimated M1/M2 wiring read S11 -10.2 dB at ss_hot on
   the extracted core** (W4). Fix: `brivane/ladder_synth.py --core build/extracted/core.spice`
   simulates the amplifier behind the ladder as extracted; its ladder reads S11 <= -11.2 dB and a
   band-mean NF 0.07 dB lower at ss_hot (rf bench, extracted).
6. **The VB1 decap was one 259 um cmim**, outside the kit model's 7 to 75 um range: now 12 cmim of
   75 um (m = 12).
7. **The DAC fault as a schematic-only patch would not reach the rows** once the core is drawn: the
   rows simulate the extracted core, and a schematic that no longer matches the layout gives no
   netlist. Fix: the patch slips the schematic and the layout script alike (the MSB's unit
   positions on the LSB's gate), with `build = "make layout"`.
8. **Bench run time on the extracted core** (558 MOS finger by finger): the tran bench took 110 s on
   the schematic at 5 ps throughout; now at most 500 ps through the start-up and breakpoints
   every 2.5 ps over the tone and 5 ps over the step (13 s on the schematic at tt, the same gain
   within 0.001 dB; about 6 minutes a corner extracted). The p1db bench settles 3 ns instead of
   8 ns (same P1dB within 0.01 dB at tt, schematic) and stops at the first point compressed by
   1 dB (about 35 s a point extracted).
9. **The tran deck's forced steps first did nothing**: a PULSE with zero pulse width sets no
   breakpoints in ngspice-45 (65 time points over 30 ns against 8060 with PW > 0); the gain read
   0.17 dB low on the 6 dB pad test. Fix: pulse trains with TR = TF = PW.
10. **The mirror's error tracks temperature**: XRSR (rsil, +3100 ppm/K) stands for 18 times Ls's
    DC resistance, which ind_q8 models without a temperature coefficient, so mirror_ratio reads
    0.997 to 1.030 (rf bench, extracted), highest at ss_drop; within the 3 % of V5.

### The design as it stands (CI run, extracted core)

| corner | S11 max | S21 min | S21(6) | NF mean | tilt | held code | P1dB mid / held | mirror |
|---|---|---|---|---|---|---|---|---|
| tt | -11.97 | 8.37 | 10.21 | 3.87 | -1.84 | 7 | -17.5 / -18.2 | 1.012 |
| ss_hot | -11.92 | 6.08 | 8.15 | 5.12 | -2.07 | 8 | -16.9 / -16.9 | 1.014 |
| ss_drop | -12.14 | 5.45 | 8.34 | 4.99 | -2.89 | 7 | -16.9 / -17.3 | 1.030 |
| ss_cold | -12.19 | 8.50 | 9.47 | 3.47 | -0.92 | 7 | -18.5 / -19.0 | 0.997 |
| ff_cold | -11.27 | 9.06 | 10.59 | 3.09 | -1.53 | 5 | -17.8 / -19.6 | 1.007 |

dB, dBm; rf and p1db benches in the CI run. trim_yield 30 of 30 (trim error -0.14 to +0.15 dB).

### Attempts at the revision's aim of S21 >= 6 dB at every corner (row limit 5 dB: met)

The aim misses at ss_drop: 5.45 dB (rf, CI, extracted), where the parts with rsil at wcs and 105 C
tilt most (-2.9 dB).
- (a) L_x and L_L swept without Lf on the extracted core (sweep, 27 points at tt and 12 at
  ss_hot, code 15): best band minimum at ss_hot 5.7 dB with Rf 286 ohm, where the ss part's trim
  then sat at code 15 (no reach left).
- (b) Lf 3 to 5 nH with L_x 2.5 to 3.5 nH and L_L 2.6 to 4.8 nH (sweep, 24 points at tt and
  ss_hot, code 15; 17 points at ss_drop, code 8): 6.1 to 6.7 dB at ss_drop at code 8 for L_L 4 to
  4.8 nH, but with the gain ahead of the DAC that lands the parts at codes 4 to 5 (attempt (c)).
- (c) Lf 3 nH, L_x 3.5 nH, L_L 4 nH, then Lf 2.5 nH (rf bench, five corners, extracted): 5.44 and
  5.56 dB at ss_drop; the held-code P1dB at ff_cold fell to -21.2 dBm with Lf 3 nH. Kept Lf
  2.5 nH for the P1dB at the held code. Three attempts: the aim stays missed with 0.45 dB on
  the row's limit.

### Attempts at the stretch row nf_stretch (band-mean NF <= 5 dB; it gates nothing)

The design as built reads 5.12 dB at ss_hot (rf, CI run of 561dd96, extracted); the other corners
read 3.09 to 4.99 dB. Noise bench at ss_hot, held code 8 (`signoff sim signoff/brivane.toml noise
--corner ss_hot --samples 0 --schematic`; on the extracted core the devices are renumbered and the
groups do not resolve): the back end carries 51 % of F - 1 at 6 GHz and 36 % at 10.6 GHz (Rf 23.7 /
8.5 %, M3 8.6 / 10.3 %, the DAC's MSB 8.5 / 10.5 %, XMU 5.0 / 2.1 %), M1 18.8 / 23.5 %, M2 14.3 /
27.3 %, the ladder and Ls 11.8 / 9.1 %. The ladder and Ls are already centred for NF at the hot
corners on the extracted core (ladder_synth), so the attempts moved the top-level inductors after
it. Each is the rf bench at the five corners on the extracted core with one top-level change
(sweep: a worktree's copy of circuits/brivane.spice, 2026-12-23; NF at ss_hot, S21 least at
ss_drop, held codes):

| attempt | L_L | L_x | Lf | NF ss_hot | S21 least ss_drop | held codes |
|---|---|---|---|---|---|---|
| as built | 4 nH | 3.5 nH | 2.5 nH | 5.12 | 5.45 | 5 to 8 |
| (1) more gain ahead of the back end | 4 | 3.5 | 3 | 5.10 | 5.44 | 4 to 6 |
| (2a) more load peak | 4.4 | 3.5 | 2.5 | 5.03 | 5.04 | 5 to 7 |
| (2b) more load peak | 4.8 | 3.5 | 2.5 | **4.98** | **4.96** (row s21 missed) | 5 to 6 |
| (3a) load peak, L_x down | 4.8 | 3.0 | 2.5 | 5.03 | 5.55 | 5 to 6 |
| (3b) | 4.8 | 3.25 | 2.5 | 4.9999 | 5.45 | 5 to 6 |
| (3c) | 4.6 | 3.25 | 2.5 | **4.993** | 5.42 | 5 to 7 |
| (3d) | 5.2 | 2.7 | 2.5 | 5.03 | 4.64 | - |
| (3e) | 5.6 | 2.5 | 2.5 | 5.03 | 4.28 | - |

- (1) gives little: the trim holds 10 dB at 6 GHz, so more gain ahead lands the parts at lower
  codes, where the DAC's current and M3's gm fall and the back end's input-referred noise rises.
- (2) and (3): a stronger load peak moves the NF to about 5.0 dB, where it stops (5.03 dB from
  L_L 4.4 to 5.6 nH); the band top then falls at ss_drop unless L_x comes down with it.
- p1db bench on (3a) and (3c) (extracted, ff_cold and ss_cold): the row's mid-code P1dB falls to
  -19.23 / -19.12 dBm at ss_cold (-18.54 dBm as built; limit -20), and P1dB at the held code to
  -20.17 / -19.97 dBm at ss_cold and -20.15 / -19.95 dBm at ff_cold (-19.6 dBm worst as built).
- Not taken: the best (3c) meets the stretch by 0.007 dB, with 0.03 dB less of the s21 row's
  margin, 0.6 dB less of the p1db row's margin at ss_cold and a held-code P1dB at -20 dBm; (3b)
  meets it by 0.0001 dB. The row stays pending with the built design's 5.12 dB;
  the NF floor near 5.0 dB at ss_hot is the front end's (M1, M2, the ladder: about half of F - 1
  at 6 GHz, more at 10.6 GHz), which these top-level inductors do not move.

## Datasheet data: the s2p bench and the plots (extracted)

Run: `make s2p` (the s2p bench, `signoff sim signoff/brivane.toml s2p --corner C --samples 0`, the
five corners one after another, about 6 min each on the extracted core), then `make plots`. The
trim, S-parameters, NF and held-code P1dB agree with the rf and p1db benches of the CI run to the
digits printed in the table above. Figures at the held code, the corner's VDD and temperature;
worst over 3.1 to 10.6 GHz (S22, S12: the largest |S|), group delay mean and max - min:

| corner | code | S21(6) | S22 worst | S12 worst | GD mean / spread | P1dB held |
|---|---|---|---|---|---|---|
| tt | 7 | 10.21 | -3.62 | -37.27 | 134 / 104 ps | -18.18 |
| ss_hot | 8 | 8.15 | -3.52 | -37.08 | 137 / 112 ps | -16.90 |
| ss_drop | 7 | 8.34 | -3.11 | -36.92 | 138 / 130 ps | -17.35 |
| ss_cold | 7 | 9.47 | -3.35 | -37.35 | 135 / 94 ps | -19.05 |
| ff_cold | 5 | 10.59 | -3.63 | -37.35 | 133 / 99 ps | -19.57 |

dB, dBm. What the curves show beyond the rows (none of these has a row):
- S22 is worst at 10.0 to 10.3 GHz, -3.1 dB at ss_drop: the output stage matches 50 ohm near 5 GHz
  only (-11 to -15 dB there). A receiver after this macro sees a reflective source at the top of the
  band.
- The spot NF passes 6 dB above about 10.1 GHz at ss_hot and ss_drop (6.41 and 6.46 dB at 10.6 GHz);
  the row judges the band mean (5.12 dB worst).
- The group delay is 102 to 232 ps, highest at the band edges (the ladder's and the load's edges),
  least at 7.6 to 7.9 GHz: 94 to 130 ps of spread for an impulse through the whole band.
- ss_drop and ss_cold load the same model sections, so their trim tables at 1.2 V, 27 C are the same
  (0 dB apart) and share a curve in doc/trim.png.

Failure met:
1. **The group delay's end points read high** (first tt run: 209 ps at 3.1 GHz, a kink in the plot
   against the curve's trend). Cause: numpy's gradient took first-order one-sided differences at
   the sweep's ends. Fix: second-order one-sided ends (measure.group_delay), exact for a quadratic
   phase (tests/test_measure.py); tt's spread moved from 99.9 to 103.6 ps. The corners were then
   all run again with the same code.
2. **The records merge brought a second `measure.group_delay`** (first-order ends, written on the
   records branch), which, defined later in the file, silently replaced the s2p bench's. The
   quadratic-phase test did not tell them apart: its curvature left a first-order end 0.06 ps off
   against a 0.1 ps bound. Found in the change's review (`duplicates --change`), after the CI run of
   561dd96; the committed plots (169228d) and doc/records.md (its figures read inside the band only,
   where the two agree) predate it or are untouched by it. Fix: one function, the second-order one,
   with the stricter checks of both (three points or more, positive frequencies); the test's
   curvature raised tenfold, so a first-order end reads 0.63 ps off and fails.

## The records bench (brivane/records.py, `make records`)

Failures met while building the long records with the model (dev runs at tt on the extracted core,
code 7, and on the model fitted there; the committed run is doc/records.md):

1. **The window's first point was missing** from every transient: ngspice keeps the points after
   `tstart`, not the one at it (record from 3.00025 ns for a window at 3 ns). Fix: each record is
   saved from two steps before its window.
2. **A forced step grid cost 1.8 times the run and read the core's IM3 off.** Breakpoints every
   2.5 ps over the window (benches/tran.sp's way) made ngspice cut the step to a tenth after each
   one: 3556 points in a 2 ns window, 81 s for a 5 ns run at 10 GHz against 45 s with the step only
   capped at 2.5 ps (the simulator chose 2.3 ps steps even under a 10 ps cap); the same tone
   amplitude within 0.001 dB. On the two-tone, the forced grid read the lower product at -39 dBm
   per tone 2.4 dB under its 3:1 line (-92.8 dBm) where the capped run reads -90.4 dBm, on the line
   (slope 3.01 to -31 dBm). Fix: steps capped, no breakpoints; every record resampled on a uniform
   grid by a cubic through the four simulator points around each grid point (measure.uniform: its
   error falls as the step's fourth power, where a straight line spreads a strong tone 60 dB down).
3. **The core's IM3 has a floor near -90 dBm** (the Newton tolerances: at -39 dBm per tone the
   product is 7 uV against reltol 1e-4 of an 11 mV output). An `option reltol=1e-5 vntol=1e-8` sent
   after loading gave the same figures to the last digit: the setting did not take (most likely the deck,
   with its own .option line, is parsed anew at each alterparam and reset), so the core's two-tone levels start at -39 dBm per tone, where the
   products lie 30 dB above the floor; the model has no such floor (3:1 down to -119 dBm).
4. **Gear's own error read the fidelity low**: the model's 12-pulse train against the same model's
   equations (Fourier series of its S21) read 0.91933 against 0.91983 at a 2 ps cap; 0.91973 at
   1 ps, 0.91983 at 0.5 ps. Fix: pulses at a 1 ps cap on the core and the model (1e-4).
5. **A slip in the summary's figure names lost a 19 min run at tt, and the bench exited 1, not 2**:
   the summary was first exercised by the real run. Fix: a test builds the figures and the summary
   from synthetic results of the runs' shapes; the bench catches every exception and exits 2.
6. **The first `make records` failed at ff_cold** after 15 min: the group delay was taken over the
   whole 0.1-30 GHz sweep, and the model fitted at ff_cold turns its S21 phase by 2.7 rad between
   0.4 and 0.5 GHz (a zero there, S21 -41 dB, below the fit's 1-18 GHz span). Fix: the group delay
   reads the band and one point beyond each edge only; a turn that fast inside the band still fails.
7. **The second `make records` was killed by the kernel (out of memory) at three corners**, its
   processes at up to 3.7 GB on a machine shared with other runs. Cause: ngspice forgets `save` at
   every alterparam and reset (the circuit is parsed anew), so each transient after the first
   reset kept every node and branch of the extracted core. Fix: `save rfout` given again before
   each transient, a check that the plot holds time and rfout alone, and each plot destroyed once
   read (tests/test_records.py pins the behaviour). The p1db bench and the model bench's
   compression sweep gave `save` once before their resets and kept every vector too (see "A CI
   run failed" below).
8. **The third `make records` ran every corner and then failed to collect**: `signoff sim` prints a
   digest of a command bench's figures ("and 46 more"), not all of them. Fix: the recipe copies
   each corner's command.log to build/records/<corner>.log, which the collection reads; the
   collection was run again on that run's outputs for doc/records.md (the corners' runs were not
   repeated).

Findings of that run (doc/records.md, 2026-12-23, the five corners, extracted core at each held code):
- IIP3 at 6 GHz: the model reads 0.49 to 0.67 dB under the core (-9.14 / -8.50 dBm at tt). The model's
  tanh after all filtering gives one IIP3 for both products and an IIP3 - P1dB of 9.0 dB at 6 GHz;
  the core's two products differ by 0.05 to 0.27 dB (-8.26 / -8.50 dBm at tt, a memory effect the
  model lacks), with IM3 slopes 3.008 to 3.028 over -39 to -31 dBm per tone.
- Input P1dB at 10 GHz: the model reads 0.90 to 1.79 dB above the core (-16.88 / -17.96 dBm at tt,
  worst ss_drop): the model compresses at its output after the gain, while the core's band top
  compresses earlier than its gain there predicts (at 6 GHz, where vsat is fitted, they agree within
  0.05 dB). The model's P1dB across the band is optimistic above 6 GHz; its band minimum lies at
  3.1 to 4 GHz (-18.8 to -20.6 dBm), where the 10 GHz error does not reach.
- Fidelity of pulse 5: model 0.004 to 0.007 above the core (0.9196 / 0.9146 at tt). Model and core
  agree on the pulse delay within 0.2 ps and on the group delay within 1.9 ps across the band at
  every corner. The pulse delay (88 to 97 ps, the correlation's peak) lies about 45 ps under the
  band-mean group delay (133 to 138 ps): the carrier's phase delay and the envelope's differ.

## The behavioural model, its fault and the bench run times

Runs: **model bench** = `signoff sim signoff/brivane.toml model --corner C --samples 0` on the
extracted core (dev runs while building; the CI run repeats them); **fault copy** = the same bench
on a copy of the tree with tests/faults/replica_feed_half.patch applied and the core redrawn.

### The model's form
- **A pole-by-pole physical fit does not reach the band.** S21 of the extracted core (tt, code 7)
  falls about 60 dB a decade below the band and faster above it, and its phase turns about 500
  degrees across it (group delay 100 to 230 ps): the ladder's three resonators, the first stage,
  the load, L_x and the output stage. Scratch fits of the core's S21 over 1 to 18 GHz: 4 zeros over
  6 poles left 2.0 dB of error in the band at tt; 6 over 8, 0.12 dB; 8 over 8 (after the input
  resonator's share is divided out), 0.03 dB and 0.2 degrees at tt, ss_hot and ff_cold. Chosen: the input resonator from the
  band edges plus four second-order sections, fitted together by Sanathanan-Koerner iteration
  (40 passes, poles kept stable). The fit does not assign a section to one element; the sections
  come out near 2.5 GHz (Q 1.1), 6 GHz (Q 0.7), 11 GHz (Q 3.4) and 14 GHz, with a zero pair near
  0.4 GHz (the coupling) and right-half-plane zeros at 11 and 20 GHz (the delay of the ladder).
- **Noise.** The core's NF rises by about 1.5 dB across the band at tt (3.2 to 4.9 dB, rf bench):
  the input noise is fitted as a white term plus an f^2 term (the gate noise coupled through Cgs),
  which reads the band-mean NF within 0.03 dB at every corner (model bench); a white term alone was
  not tried.
- **Compression** sits after the gain (tanh of the output EMF): the model's input P1dB then
  follows the gain across the band, 1.1 dB above the core's at 10 GHz (records, tt), where the core
  compresses earlier than the output EMF alone would say (where it compresses inside the core was
  not probed).
- The model agrees with its own equations in ngspice to 2e-4 dB in S21, 1e-5 in S11 and S22 and
  6e-5 dB in NF (tests/test_modelfit.py compiles it with OpenVAF); the row's figure is therefore
  the fit's error at 6 GHz: 0.014 to 0.029 dB over the five corners (model bench; limit 0.5 dB).

### The model's fault (design review W5)
- **A quarter-short replica feed is caught by no row.** XMP5 at 6 of its 8 fingers (the review's example,
  schematic and layout alike; rf bench at the five corners and tran at tt, extracted core): I(M1)
  4.64 mA instead of 6.44 mA at tt, and the trim takes up the gain (held codes 8 to 13 instead of 5
  to 8); every row stays met: NF 5.59 dB at ss_hot (limit 6), S21 least 5.74 dB at ss_drop (above
  the nominal 5.45 dB: a higher held code), S11 -11.15 dB at worst, function_tt 9.37 dB at tt
  (8.5 to 12.5), power 12.09 mW. A designer would not see it in any figure the specification
  judges, so it is no fault in the sense of W5.
- **The feed at half its fingers** (M2R's ng=4 copied onto XMP5's 8; schematic and layout alike) is
  caught by the row nf: band-mean NF 6.88 dB at ss_hot and 6.72 dB at ss_drop against 6 dB (rf
  bench, extracted core, fault copy). It moves the model (model bench, fault copy against the
  nominal tree): at tt, a0 15.94 to 13.77 dB (-2.2 dB), en_white 1.76e-19 to 2.76e-19 V^2/Hz
  (+57 %), en_f2 7.7e-20 to 1.33e-19 (+72 %), the model's NF 3.86 to 5.21 dB, held code 7 to 15; at
  ss_hot, a0 13.73 to 11.34 dB (-2.4 dB), en_white +67 %, the model's NF 5.10 to 6.84 dB (core
  6.88 dB). The model still follows the faulted core (s21_err_db 0.020 and 0.032 dB): the fault is
  seen by the row nf, not by the model's agreement row, which compares the model with the same core.

### Bench run time (the CI budget of 30 minutes)
1. **An operating point after every parameter change.** The session ran `op` after each
   alterparam/reset to prove the temperature; each `op` on the extracted core takes 1.4 to 2.4 s,
   and the trim search alone took 44 s of the rf bench's 77 s. Fix: each analysis checks the
   temperature that it prints ("Doing analysis at TEMP"), and no extra `op` runs (rf bench at tt:
   every printed figure the same to the last digit, 55 s).
2. **The p1db bracket started at -26 dBm**, two transients below any corner's P1dB (-19.6 dBm the
   lowest at a held code): it now starts at -23 dBm, and a bracket whose first point is already
   compressed by 1 dB fails rather than interpolate from -40 dBm (p1db at tt: the same figures).
3. **The tran bench stepped 5 ps over the whole 20 ns after the input step**: 10 ps after the first
   2 ns (extracted core at tt: every figure the same within 1e-4 dB, 4 min against 6; the DAC
   fault's tran, run alone after the spec, shrinks with it).

4. **A CI run failed in the brivane sign-off** (the previous stop's submission: exit 2 after
   1 154 s; CI's printout shows the brivane run's failure but not which item). The p1db and model
   benches gave `save rfout` once, before the resets of their tone sweeps, so every compression
   transient kept every node and branch of the extracted core: 2.48 GB for the p1db bench at tt
   (`/usr/bin/time -v`), and up to ten such runs (p1db and model at five corners) can run at once
   beside the others on a 24 GB machine. The kernel killing one for memory is the likely cause; it
   was not reproduced. Fix: one transient helper (rfbench.Bench.tran) gives `save` before each run,
   checks that the plot holds time and RFOUT alone, and frees the plot; the p1db, model, s2p and
   records benches use it. p1db at tt: 1.34 GB, the same figures, 7 min; model at tt: 1.56 GB.
   The next CI run (fresh clone, idle machine): memory in use peaked at 12.9 GB, the largest
   process 2.0 GB, 28 min 13 s wall, every row figure the same as before.

# First cut

## The whole amplifier at typical

1. **Input real part 27 ohm with Ls = 0.4 nH** (dev run, tt, M1 Y parameters). Cause: M1's
   gate-drain capacitance, returned to ground through the cascode's low input impedance, shunts the
   gate, so only about 270 of M1's 550 fF of gate capacitance returns through the source and
   gm·Ls/Ct overstates the real part. Fix: Ls = 0.8 nH and the ladder re-synthesised against M1's
   simulated Y (`brivane/ladder_synth.py`); Re{Zin} at M1's gate is now 38 ohm at 6 GHz (op bench,
   tt) and 43 ohm with Lg's loss, S11 -19.6 dB worst in band (rf bench, tt).
2. **Ladder synthesis stuck at |Gamma| = 0.33.** Cause: femtofarad values scaled as picofarads in
   the optimiser. Fix: units corrected. An unbounded optimiser then chose Cp = 3 pF and Ls = 2.4 nH,
   which bypasses M1: bounds added; the final design needs no Cp.
3. **M1 ran 5% below 24 x the replica current** (dev run, tt). Cause: the DC resistance of Ls in
   M1's source, absent in the replica. Fix: a 36 ohm rsil (24 x Rdc(Ls)) in the replica's source.
4. **Output stage tilt -6.3 dB** (dev run, tt, X fed by a stand-in cascode). Cause: C_X of 250 fF,
   M3's Cgs plus the Miller load of Rf. Fix: series peaking in Rf's branch (Lf, the plan's recorded
   fallback), M3 and Rf resized.
5. **C(OD) of the DAC about 320 fF with the planned 5 um / 0.5 um PMOS unit** (estimate from the
   model's operating-point capacitances). Fix: a 1.5 um / 0.15 um unit; C(OD) is now 136 to 151 fF
   at codes 0 to 15 at tt and 141 to 157 fF at ss_cold (op bench). It still passes 150 fF at code 15
   (tt) and at codes 7 to 15 at the slow corners: open.
6. **The bias block's PMOS reference did not match the DAC's unit** (integration). Cause: the two
   blocks were sized in parallel. Fix: the bias block keeps a long-channel reference (5 um / 0.5 um)
   for the replica and VCAS feeds and adds a separate reference of the DAC's unit for VBP.
7. **First integration: mid-code S21 at 6 GHz 8.9 dB and S21(10.6) - S21(6) = -4.6 dB** (rf fixture,
   tt, code 8). Cause: C_X about 240 fF, 150 fF of it M2's drain (192 um); the output stage's input
   also loads X with about 4 mS. Fix: M2 cut to 100 um, the duplicated X wire load removed, and L_L,
   R_L, Rf, Lf and M3 re-chosen by a sweep on the whole amplifier (several hundred points at tt);
   code-8 S21 at 6 GHz is now 11.6 dB (op bench, tt). The tilt is still -4.4 dB (rf bench, tt,
   trimmed code 4) against the plan's -2 dB: see the open rows below.
8. **M1 in triode at ss_drop: Vds - Vdsat = -11 mV** (op bench, ss_drop). Cause: VCAS from a
   short, wide diode sat only about 0.26 V above M2's Vgs, and the PMOS feed runs near triode at
   1.08 V. Fix: a long, narrow VCAS diode (0.3 um / 1.5 um); M1's margin is now 64 mV at ss_drop,
   73 mV at ss_hot and ss_cold, M2's at least 187 mV at the trough of the swing (op bench).
9. **The PSP model's induced gate noise reads delta = 0.65 to 0.80** (igate bench, all corners),
   rising exactly as f^2 but below the 1.3 to 4 the architecture's check asks for. Fix: the
   reference's Fig. 19 noise model (`circuits/igate_fig19.spice`) beside M1, adding 0.645, so that
   delta = 1.33 at tt (igate bench: igate_delta_6g_fig19). Every NF figure says "with added gate
   noise". It adds 0.03 dB to the band-mean NF at tt (rf bench).
10. **One mismatch sample of the rf bench failed** (`signoff sim ... rf --corner tt`, sample 19):
    "singular matrix" at the first iteration of an operating point, at the RF model's internal gate
    node of M2, which ngspice then solved by dynamic gmin stepping. Cause: the session counted the
    warning as an error. Fix: a singular start counts only when no gmin or source stepping completes
    after it (`brivane/ngsession.py`, with a test).

11. **Trim step 1.06 dB from code 2 to 3 at tt** (op bench, trim table), over the plan's 0.8 dB
    from code 2 up. Cause: S21 follows gm3, which rises almost linearly with the current at the low
    codes. Open: it does not touch a row (the trimmed parts land at codes 4 and 5, steps 0.6 to
    0.7 dB; trim_yield 30 of 30); a larger fixed source would change the plan's current law.

12. **DAC compliance at code 15 at the slow corners**: the MSB sits 64 mV below Vsdsat at ss_hot
    and ss_drop and 14 mV below at ss_cold (op bench); at tt it keeps 89 mV. Cause: V(OD) is M3's
    VGS (0.74 to 0.77 V at the slow corners) and leaves the PMOS 0.31 to 0.34 V at 1.08 V. Open: the
    held codes at those corners are 4 to 5, where the DAC stays in saturation; code 15 reads a
    band minimum of 4.58 dB at ss_hot (rf bench).

## Measurement traps met (bench code)

- ngspice-45 puts a resistor's noise at 27 C + T for an instance `temp=T`, so the source resistor
  at `temp=16.85` read 317 K and the 6 dB pad's F as 4.093 instead of 4.000 (test_measure). The rf
  bench makes the source noiseless and adds 4kT0Rs with T0 = 290 K; a test pins the defect.
- Commands sent to libngspice are not lower-cased as deck lines are; node and source names in
  commands are written in lower case.
- ngspice lists new plots in no fixed order: the session picks the plot that holds the vector.
- The igate bench first showed delta falling from 6.1 to 1.5 across the band: the bias block's own
  noise reached the gate and was low-passed by the gate capacitance, and the Cgs probe was driven
  against a node that was not an AC ground (it read 1.9 pF). Fix: the gate biased through a
  noiseless 1 kOhm onto a 1 F AC ground, the probe driven from that ground.
- A first noise figure read 93 dB: ngspice's noise output is a density in V/sqrt(Hz) and was not
  squared. Fix: squared before F is formed.
- A C_X probe read the current through M2, which carries the injected signal, and gave a negative
  C_X. Fix: C_X from a separate AC run with a current injected at X and no input signal (op bench).
- In the op bench's control script, a vector made before a later analysis belongs to the earlier
  plot ("no such variable"): each figure is echoed right after the analysis that made it, or named
  with its plot (ac1.s8).
- `ngSpice_nospiceinit()` crashes ngspice-45's shared library: not called; the session loads the
  OSDI models itself.

## The first cut's open rows and their attempts (closed by the revision)

The hot corners miss two binding rows (signoff run, schematic):

| row | figure | corner | limit |
|---|---|---|---|
| s21 | 3.43 dB / 2.64 dB | ss_hot / ss_drop | >= 5 dB |
| nf | 6.88 dB / 6.93 dB (with added gate noise) | ss_hot / ss_drop | <= 6 dB |

Analysis: with the code held from 27 C, S21 at 6 GHz falls about 2.1 dB from the slow part at
1.2 V, 27 C to 105 C (op bench: 10.7 to 8.8 dB at code 8), as the plan expected; the band minimum
is at 10.6 GHz, where the tilt is -5.4 dB at ss_drop. The tilt comes from node X: C_X is 108 to
153 fF at 6 GHz and 177 to 190 fF at 10.6 GHz (op bench), over the 150 fF budget, and the output
stage's input loads X with about 4 mS, so the shunt peak of L_L sits near 8 GHz. The noise at the hot
corners (noise bench, ss_hot, 6 / 10.6 GHz) is 18 / 21 % M1, 21 / 32 % M2 (its channel noise
reaches the output through the cascode node's capacitance), 35 / 29 % the back end (M3, DAC, Rf),
12 / 5 % R_L and L_L, 14 / 12 % the input network.

- Attempt 1 (s21, nf): sweep of L_L, R_L, Rf, Lf, M2 and M3 at tt scored on S21(6 GHz) at code 8
  and band flatness (dev runs, several hundred points). Best tilt at tt -4.4 dB; at ss_hot band
  minimum 3.4 dB, NF 7.0 dB (signoff run before the VCAS fix of note 8, which then gave 6.88 dB).
- Attempt 2 (s21, nf): the same sweep scored at ss_drop with the code held from the slow part at
  1.2 V, 27 C (predicted band minimum = 10 dB + tilt at ss_drop + the 27 to 105 C drop at 6 GHz),
  280 points. Best predicted band minimum 4.3 dB with NF 7.2 dB; best NF 7.0 dB with 3.6 dB.
- Attempt 3 (s21, nf): M1 at 8.4 mA (7 replica units, Ls 0.65 nH) with the same sweep at ss_drop,
  210 points: best predicted band minimum 4.8 dB (NF 6.9 dB), best NF 6.9 dB. Not enough, and it
  needs a bias block over its 0.5 mA budget.

Next steps that the analysis points to (not yet tried): less capacitance at X (a smaller output
stage input, or an inductor splitting C_X between M2's drain and C_c1), a cascode-node inductor
against M2's noise, and a DAC current that rises with temperature so that gm3 holds at 105 C.
