# Notes: input stage, ladder, load, L_x and output stage (revision after the first cut)

All figures are schematic, NF with added gate noise. "rf bench, C" is
`signoff sim signoff/brivane.toml rf --corner C --samples 0` on the tree at the named commit;
"sweep" is a scratch run of the same bench sequence (brivane.rfbench.figures on a copy of the
circuits with the values named, same corner headers), whose deck is not kept.

## Starting point (revision skeleton, b73323f)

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

## Failures met and their causes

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

## Final figures (schematic, tree at 9a88b38; NF with added gate noise)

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

## Lf (series peaking in Rf's branch): still needed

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

## Attempts at missed targets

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

## For the lead

- C_Y for the op bench: in its block fixture, drive the core's port Y (the output stage's input)
  with a 1 V AC source, X held at AC ground (L_x's far end), the DAC at code 8 and RFOUT on 50 ohm
  with its 50 fF pad, no input signal; print C_Y = Im(I)/omega and G_Y = Re(I) at 6 and 10.6 GHz.
  Scratch figures: 134 / 129 fF at 6.85 / 10.6 GHz, tt.
- XRSR (brivane.spice, the bias block's line) is still 18 x Rdc of a 0.35 nH Ls (about 12 ohm);
  Ls is now 0.55 nH (1.03 ohm), so 18.6 ohm. The rf bench reads I(M1) / (18 I(replica)) 1.009 at
  tt, 1.023 at ss_drop.
- benches/op.sp fails at every corner: "Too few parameters for subcircuit type bias (instance:
  xxb2)": its fixture instantiates bias without the new SR port (bias block's bench).
- The DAC gives 4.65 mA at code 8 at tt (4.02 at ss_drop, 3.70 at ss_cold; scratch op, M3's drain
  current) against the law's 5.0 mA; its MSB keeps 31 mV over Vsdsat at code 8 at ss_drop.
- The p1db bench prints no P1dB at the held code (architecture: beside the mid-code figure).
- bias.spice's comments still describe the replica at 1/24 (250 uA, 36 ohm source resistor).
- igate_fig19's cgs and gd0 are the tt figures scaled by 18/24; per-corner values are pending.
- The layout helper's whole-core extraction (extracted-m1m2 report) puts 115 fF of wiring on X,
  180 fF on OD and 103 fF on GM, and reads a tilt of -10.2 dB at tt: the back end's wiring,
  not M1/M2, is then what the band top cannot carry.
