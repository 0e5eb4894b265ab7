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
