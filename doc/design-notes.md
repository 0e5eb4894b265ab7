# Brivane design notes

Each design failure (what failed, its cause, its fix, the run that shows the fix) and the current
design's attempts at missed figures. How they were met, sweep by sweep, stays in git
(`git log -p -- doc/design-notes.md`).

Runs: **CI** is `.ci/run` (`make check`), every row on the extracted core (Magic, C only) in the
schematic top level, as in the README; a bench name (rf, p1db, op, swing, noise, igate, tran, model,
s2p) is `signoff sim signoff/brivane.toml BENCH --corner C --samples 0`, extracted unless a figure
says schematic or names a schematic design state; **review** is `make review` (schematic); **sweep**
(rf sequence, values varied) and **dev run** are scratch runs whose decks are not kept. Design
states: first cut, bias revision and front-end revision (all schematic; the last at 9a88b38), first
and second layout pass (extracted).

## Design failures

### Bias and trim

1. **VCAS on VDD; M1 in triode at ss_drop** (V4, W1). Failed: M1 Vds - Vdsat -11 mV at ss_drop; a
   long VCAS diode then left VCAS at 1.157 V with its PMOS feed in triode (op, first cut). Cause: M1
   needs VCAS within about 25 mV of VDD at ss_drop; no saturated PMOS feed gets there. Fix: VCAS =
   VDD - 25 uA x R_C (rsil 280 ohm), 2.4 pF. Shown: drop 7.3 to 11.1 mV (review, op); M1 70.6 /
   78.3 mV at the trough of -20 dBm at ss_drop / ss_cold (review, swing).
2. **Replica cascode M2R in triode** (V5). Failed: -31 mV at tt, -145 mV at ff_cold, drain on VB1
   (op, first cut). Cause: with VCAS near VDD, M2R has no room above VB1. Fix: M2R's drain on XR,
   50 uA x 3.1 kOhm rppd (0.16 V) above VB1; 0.20 V put the feed in triode at ss_drop, I(M1) 5.55 mA
   (op, bias revision). Shown: I(M1) / (18 I(replica)) 0.997 to 1.030 (rf, CI).
3. **M1's current off the replica's multiple** (V5). Failed: M1 5 % low (dev run, tt, first cut);
   XRSR 15.2 ohm for 11.8 (op, bias revision). Cause: Ls's DC resistance, absent in the replica; the
   rsil heads (2 x 2.25 ohm). Fix: XRSR = 18 x Rdc(Ls) at the top level, 4 um x 5.5 um (11.85 ohm,
   op, tt). Left: its +3100 ppm/K against ind_q8's flat Rs gives 1.030 at ss_drop (rf, CI), in 3 %.
4. **PMOS currents follow the finger width.** Failed: I(replica) 387 / 368 / 397 uA for feed fingers
   of 19 / 20 / 18 um on a 20 um reference (op, tt, bias revision); XMU at 20 um read 64 uA for the
   40 um reference's 47 uA; the first cut's bias reference did not match the DAC unit. Cause: the
   model's current per um moves with finger width. Fix: each feed keeps its reference's fingers (XMU
   40 um / 2 um), the feed at l = 1 um, a separate DAC-unit reference for VBP. Shown: I(M1) 5.81 to
   6.49 mA over 30 samples (trim_yield, CI).
5. **DAC compliance at the slow corners** (W2). Failed: at the trough of OD -40 / -50 / -1 mV
   (mid-code), -123 / -135 / -74 mV (code 15) at ss_hot / ss_drop / ss_cold (swing, bias revision).
   Cause: Rf carried the DC feedback, so V(OD) = VGS3; units twice as wide gained 54 mV but took
   C(OD) to 296 fF (op, ss_drop; not kept). Fix: C_f in Rf's branch, R_B OD-GM and XMU (about 32 uA)
   into GM: 6.3 kOhm (0.2 V, f727dcd), then 4.5 kOhm (0.14 V, bf008b6) for M3's trough margin at
   ff_cold (a resistor from VDD had taken M3 to -143 mV there). Shown: DAC 77 / 92 / 140 mV
   mid-code, 77 / 191 / 231 mV held; M3 61 / 41 mV at ff_cold (review, swing).
6. **Trim reach; parts landing at low codes** (W3, V1). Failed: tt part 9.45 dB at code 15 (rf, bias
   revision), ss_hot part 10.35 dB against 10.5 (rf, 9a88b38); then the parts at codes 3 to 5 with
   P1dB at the held code -20.51 dBm at ss_cold (p1db deck copy, 9a88b38), -21.20 dBm at ff_cold with
   Lf 3 nH (p1db). Cause: S21 saturates with M3's current (0.09 to 0.26 dB a step over codes 8 to
   15, op, tt), and at low codes M3 runs near 3 mA and compresses first; M3 72 / 96 um moved P1dB
   0.1 dB. Fix: the gain ahead of the DAC set on the extracted core, Lf 2.5 nH. Shown: slow part
   11.17 dB at code 15, fast 2.91 dB at code 0, steps 0.3 to 0.55 dB (rf, CI); held codes 5 to 8,
   P1dB held -19.6 dBm worst (p1db, CI); trim_yield 30 of 30.
7. **trim.search returned code 0 for a flat table** (V10, bias revision): a dead DAC would trim
   without an error. Fix: TrimError for a flat or non-monotonic table; the pad stand-in's resistor
   falls with the code. Shown: tests/test_trim.py.

### Input network and noise

8. **Input real part 27 ohm with Ls 0.4 nH** (dev run, tt, first cut). Cause: Cgd via the cascode's
   low input impedance shunts the gate; gm·Ls/Ct overstates. Fix: the ladder synthesised against
   M1's simulated Y (`brivane/ladder_synth.py`). Shown: Re{Zin} 39.5 to 41.4 ohm (review, op).
9. **ladder_synth's optimiser.** Failed: stuck at |Gamma| 0.33; an unbounded Cp 3 pF bypassing M1; a
   12-norm passing a 0.33 peak (S11 -9.7 dB, ss_hot, front-end revision). Cause: fF scaled as pF; no
   bounds; a norm. Fix: units, bounds, the cost on the band maximum at every corner.
10. **Ladder centred for |Gamma| alone, then on the schematic** (W4, R8). Failed: 0.3 to 0.4 dB of
    NF lost (ladder_synth, first cut); S11 -7.9992 dB at ss_hot on the first drawn core (signoff run
    core.toml; limit -8). Cause: extraction: M1's Cgg 473 to 564 fF, S 236 to 483 fF (.ac, tt, M1 +
    M2 probe cell). Fix: NF-centred synthesis, then `ladder_synth --core` on the extracted
    amplifier, Ls 0.55 nH. Shown: S11 <= -11.27 dB, <= -10.38 dB over 2.9 to 3.5 GHz (rf, CI).
11. **NF against a source at the wrong temperature** (R7). Failed: `sp` took the source at the
    circuit's temperature (pad: 6.00 dB at 105 C for 6.91, scratch deck); a `temp=16.85` resistor
    read 317 K (test_measure). Cause: ngspice-45 puts it at 27 C + T. Fix: noiseless source plus
    4kT0Rs, T0 = 290 K; ladder_synth scales Fmin - 1 and Rn by T/290 K. Shown: pad NF 6.02 / 6.91 /
    5.33 dB at 16.85 / 105 / -40 C within 0.02 dB (test_measure).
12. **Induced gate noise on the wrong capacitance** (V8). Failed: delta 0.77 to 0.94 (igate) with
    Cgs as Im(i_s)/w (207 fF), so the first cut added the Fig. 19 top-up. Cause: delta belongs to
    the intrinsic Cgs (108 to 127 fF). Fix: so referred, top-up removed; NF with the kit's gate
    noise. Shown: delta 2.55 to 2.64, f^2 within 0.03 % (review, igate).
13. **VB1 decap outside the model's range** (R4). Failed: one 259 um cmim, where the kit model
    covers 7 to 75 um. Fix: 12 of 75 um (101 pF). Shown: LVS match (core.toml, CI).

### Band top and output stage

14. **First cut missed s21 and nf at the hot corners.** Failed: s21 3.43 / 2.64 dB, nf 6.88 /
    6.93 dB at ss_hot / ss_drop (signoff run, schematic). Cause: the held code loses 2.1 dB at
    105 C; tilt from C_X 177 to 190 fF at 10.6 GHz and the output stage's 4 mS on X; M2's noise (21
    / 32 %). Tried: sweeps scored at tt, then at ss_drop (280 points: 4.3 dB, NF 7.2 dB), M1 at
    8.4 mA (4.8 dB, NF 6.9 dB). Fix: the revision (1, 15, 16). Shown: s21 5.45, nf 5.12 dB (CI).
15. **Band top fell on the schematic** (R5). Failed: tilt -4.12 dB at tt, band minimum 4.08 dB at
    ss_drop (rf, 9a88b38). Cause: L_x works into the output stage's input, about 118 ohm beside C_Y,
    not a capacitive gate (probe, tt: V(Y) falls 6.6 to 1.8 dB over the band). Tried without Lf: L_x
    and L_L sweeps (best -2.5 dB, reach 5.3 dB); M2 100 um, M3 60 um (-3.8 dB, reach 9.5 dB). Fix:
    Lf in Rf's branch at the top level (core ports F, GM; V2), raising that input at the band top.
    Shown: tilt -1.50 dB (sweep, Lf 4 nH, schematic); -1.84 dB at tt (rf, CI).
16. **Band top collapsed on the extracted core.** Failed: tilt -10.2 dB at tt against -3.3 dB
    schematic, S21 least -3.89 dB at ss_hot (rf, first layout pass). Cause: wiring and RF-cell C on
    X, GM, OD (115, 103, 180 fF) loading X - L_x - Y. Fix: the RF floorplan (b936271: X 88, Y 9, GM
    120, OD 173 fF; tilt -5.55 dB), Lf (15), then L_L 4, L_x 3.5, Lf 2.5 nH swept on the extracted
    core (sweep). Shown: tilt -1.84 dB (tt), S21 least 5.45 dB (ss_drop) (rf, CI).
17. **Output stage gain below 1; Rf's noise leads** (R10). Failed: 0.91 / 0.79 from M3's gate to
    RFOUT at 3.1 / 10.6 GHz (probe, tt, front-end revision). Cause: gm3 25 mS with Rf 190 ohm. Fix:
    Rf 286 ohm, M3 84 um, Lf. Shown: back end 49.6 / 34.8 % of F - 1 at ss_hot (review, noise); nf
    5.12 dB (CI). The back end stays the largest share.

### Layout and faults

18. **DRC errors of the drawn core.** Off-grid vias (round-half-even): origin snapped once. V3.b1:
    0.29 um in arrays over 3 x 3. M3.b at the cascode strap: bars end in its halves. NBL.a: taps
    1 um inside NWell. LU.a: ntap1 every 12 um, ties stacked at 1, 19.5, 38 um beside 40 um fingers.
    M1.d / M2.d: larger pads. TM1.b: 2.0 um. Shown: DRC 0 errors (core.toml, CI).
19. **Planted DAC fault.** Failed: aimed at function, since function_tt read 8.28 dB unfaulted
    (tran, tt, schematic); a schematic-only patch gives no netlist against the layout. Fix: the MSB
    / LSB swap slips schematic and layout (`build = "make layout"`), aimed at function_tt. Shown:
    function_tt 4.46 dB with it (CI).
20. **Model fault's example caught by no row** (W5). Failed: the replica feed a quarter short: I(M1)
    4.64 mA at tt, every row met, NF 5.59 dB at ss_hot (rf and tran, fault copy). Cause: the trim
    takes up the gain. Fix: the feed at half its fingers, schematic and layout
    (tests/faults/replica_feed_half.patch), aimed at nf. Shown: nf 6.88 dB at ss_hot (CI); the
    model's a0 15.94 to 13.77 dB and NF 3.86 to 5.21 dB at tt (model, fault copy).

### Benches, measurement and model

21. **Bench-code traps** (dev runs). A "singular matrix" warning solved by gmin stepping counted as
    an error (rf, tt, sample 19): counted only when no stepping completes. libngspice commands not
    lower-cased; plots in no fixed order; NF 93 dB from an unsquared density; a negative C_X from a
    probe through M2 (now a current injected at X); `ngSpice_nospiceinit()` crashes: each fixed in
    the bench. igate's delta fell 6.1 to 1.5 across the band (bias noise, probe on no AC ground): a
    noiseless 1 kOhm onto a 1 F ground. A zero-width PULSE set no breakpoints (gain 0.17 dB low on
    the pad): TR = TF = PW.
22. **Bench run time on the extracted core.** Failed: tran 110 s at 5 ps (schematic); an `op` after
    every alterparam (44 s of rf's 77 s at tt). Fix: tran coarse through start-up, 10 ps after the
    step's first 2 ns (4 min against 6, within 1e-4 dB); the printed temperature checked instead (rf
    55 s, same figures); p1db settles 3 ns and starts at -23 dBm.
23. **Transients kept every vector: out of memory.** Failed: `make records` killed at three corners
    (3.7 GB); a CI run exited 2 after 1 154 s. Cause: ngspice forgets `save` at each reset (p1db at
    tt 2.48 GB); the kernel's kill is the likely CI cause, not reproduced. Fix: rfbench.Bench.tran
    saves RFOUT alone before each run and frees the plot (p1db, model, s2p, records). Shown: p1db
    1.34 GB; next CI run (561dd96) peak 12.9 GB, same figures.
24. **Group delay's end points read high.** Failed: 209 ps at 3.1 GHz (s2p, tt); then a second,
    first-order `measure.group_delay` from the records merge overrode it (found after the CI run of
    561dd96). Cause: numpy's first-order ends; a test too loose (0.06 ps against 0.1 ps). Fix: one
    second-order function; the test's curvature tenfold. Shown: tt spread 103.6 ps (s2p); tests.
25. **Records bench** (dev runs, tt). First window point lost (`tstart`): saved two steps early.
    Forced breakpoints: 1.8 x the run, IM3 2.4 dB off: steps capped, cubic resampling. The core's
    IM3 floor near -90 dBm: tones from -39 dBm. Gear's error in fidelity: 1 ps steps. A summary slip
    lost a 19 min run: a test on synthetic results. A 2.7 rad phase turn near 0.4 GHz (ff_cold):
    group delay in band only. `signoff sim`'s digest: command.log copied. Shown: doc/records.md.
26. **Pole-by-pole model fit missed the band.** Failed: 4 zeros over 6 poles 2.0 dB, 6 over 8
    0.12 dB (scratch fits, tt, extracted). Fix: input resonator plus four second-order sections
    (Sanathanan-Koerner), 0.03 dB. Shown: model_s21 0.014 to 0.029 dB (model, CI). Left: P1dB at
    10 GHz 0.90 to 1.79 dB above the core (records).

## Attempts at missed figures (current design)

### nf_stretch: band-mean NF <= 5 dB (stretch row; gates nothing; pending)

5.12 dB at ss_hot (rf, CI run of 561dd96, extracted); the other corners 3.09 to 4.99 dB. Noise at
ss_hot, held code 8 (noise, schematic; on the extracted core the devices are renumbered and the
groups do not resolve), share of F - 1 at 6 / 10.6 GHz: back end 51 / 36 % (Rf 23.7 / 8.5 %, M3 8.6
/ 10.3 %, the DAC's MSB 8.5 / 10.5 %, XMU 5.0 / 2.1 %), M1 18.8 / 23.5 %, M2 14.3 / 27.3 %, the
ladder and Ls 11.8 / 9.1 %. The ladder and Ls are already centred for NF at the hot corners on the
extracted core, so the attempts move the top-level inductors after it: each is the rf bench at the
five corners on the extracted core with one top-level change (sweep: a copy of
circuits/brivane.spice, 2026-12-23; NF at ss_hot, S21 least at ss_drop, held codes).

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
- (2) and (3): a stronger load peak takes the NF to about 5.0 dB, where it stops (5.03 dB from L_L
  4.4 to 5.6 nH); the band top then falls at ss_drop unless L_x comes down with it. (2b) reads
  4.98 dB but misses the s21 row.
- p1db on (3a) and (3c) (extracted, ff_cold and ss_cold): the row's mid-code P1dB falls to -19.23 /
  -19.12 dBm at ss_cold (-18.54 dBm as built; limit -20); P1dB at the held code to -20.17 /
  -19.97 dBm at ss_cold and -20.15 / -19.95 dBm at ff_cold (-19.6 dBm worst as built).
- Best figure with every row met: 4.993 dB (3c), meeting the stretch by 0.007 dB with 0.03 dB less
  of the s21 row's margin, 0.6 dB less of the p1db row's at ss_cold and a held-code P1dB at -20 dBm;
  (3b) meets it by 0.0001 dB. Not taken: the row stays pending at 5.12 dB. The floor near 5.0 dB at
  ss_hot is the front end's (M1, M2, the ladder: about half of F - 1 at 6 GHz, more at 10.6 GHz),
  which these inductors do not move.

### S21 >= 6 dB at every corner (the revision's aim; row limit 5 dB met)

Missed at ss_drop: 5.45 dB (rf, CI, extracted), where the parts with rsil at wcs and 105 C tilt
most (-2.9 dB).
- (a) L_x and L_L swept without Lf on the extracted core (sweep, 27 points at tt and 12 at ss_hot,
  code 15): best band minimum at ss_hot 5.7 dB with Rf 286 ohm, the ss part's trim then at code 15
  (no reach left).
- (b) Lf 3 to 5 nH, L_x 2.5 to 3.5 nH, L_L 2.6 to 4.8 nH (sweep, 24 points at tt and ss_hot, code
  15; 17 points at ss_drop, code 8): 6.1 to 6.7 dB at ss_drop at code 8 for L_L 4 to 4.8 nH, but
  with a gain ahead of the DAC that lands the parts at codes 4 to 5 (attempt (c)).
- (c) Lf 3 nH, L_x 3.5 nH, L_L 4 nH, then Lf 2.5 nH (rf, five corners, extracted): 5.44 and 5.56 dB
  at ss_drop; the held-code P1dB at ff_cold fell to -21.2 dBm with Lf 3 nH. Kept Lf 2.5 nH for the
  P1dB at the held code. Three attempts: the aim stays missed, 0.45 dB above the row.

### Open budgets with no row (review: open budgets)

- C_X <= 100 fF: 126 to 130 fF on the schematic at the front-end revision (scratch AC drive, tt),
  116 fF now (review, op) plus 88 fF of drawn wiring. (a) M2 100 um: 98 fF, NF +0.4 dB and reach
  -0.8 dB at ss_hot; (b) M3 72 um: C_Y 111 to 115 fF, reach -0.35 dB; (c) M3 60 um with Rf 44 um:
  reach 9.5 dB (sweeps, schematic). Stopped: every step toward 100 fF costs the slow part's reach.
- C(OD) <= 150 fF: about 320 fF with a 5 um / 0.5 um DAC unit (estimate, first cut); the 1.5 um /
  0.15 um unit reads 158 fF at code 15 at the slow corners (review, op) plus 173 fF of wiring.
- Electromigration: OD's and X's straps sized at 1 mA/um, assumed; the kit's current-density table
  (a PDF) was not read.

## The kit's cell form (revision)

Entries follow.
