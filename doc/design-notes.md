# Brivane design notes

Each design failure met on the way: what failed, its cause, its fix. Figures name the run that made
them; all are schematic (no layout exists yet). "Dev run" means a scratch run made while designing
whose deck is not kept in the repository; the committed benches named in `docs/review.md` repeat the
figures that matter.

## First cut (issue: whole amplifier at typical)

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

## Open rows and their attempts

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
