# Brivane design notes

Each design failure (what failed, its cause, its fix, the run that shows the fix) and the current
design's attempts at missed figures. How they were met, sweep by sweep, stays in git
(`git log -p -- doc/design-notes.md`).

Runs: **CI** is `.ci/run` (`make check`), every row on the extracted core in the schematic top
level, as in the README (entries 1 to 26 on Magic's split form of the RF cells, 27 on, in the kit's
cell form, `build/extracted/core_cells.spice`); a bench name (rf, p1db, op, swing, noise, igate, tran, model,
s2p, wake) is `signoff sim signoff/brivane.toml BENCH --corner C --samples 0`, extracted unless a figure
says schematic or names a schematic design state; **review** is `make review` (schematic); **sweep**
(rf sequence, values varied) and **dev run** are scratch runs whose decks are not kept. Design
states: first cut, bias revision and front-end revision (all schematic; the last at 9a88b38), first
and second layout pass (extracted), cell form (this revision). **cell-form sweep**: the rf bench at
the five corners on the cell-form core with a scratch copy of circuits/brivane.spice (and of
circuits/ladder.spice where a ladder is named) of 2026-12-23; **synthesis**: `python3 -m
brivane.ladder_synth --core build/extracted/core_cells.spice` (its predictions, not a bench).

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

## The kit's cell form (revision)

27. **The rows ran on a form of the RF cells that the kit does not model** (Y1). Failed: Magic
    writes each finger of an rfnmos cell as an ng=1, rfmode=1 instance; the kit's RF terms are per
    instance and per ng, so M1 carried 413 fF of Cgg against 302 fF as its 18 cells, and the
    ladder and Ls were centred on that heavier gate. The same circuits (no ESD, no Lo) on the two
    forms, rf bench at the five corners: split form S11 worst -11.27 dB (ff_cold), S21 least 5.45 dB
    (ss_drop), NF 5.12 dB (ss_hot) (CI of e78a02a); cell form S11 -8.79 dB (ss_hot), S21 4.23 dB
    (ss_drop), NF 5.19 dB (ss_hot), S22 -2.95 dB (ss_drop) (cell-form sweep). Cause: the form, not
    the circuit. Fix: `layout/cellform.py` (`make extract`) merges each drawn cell's fingers into
    one instance (292 fingers into 5 instances; 295 devices instead of 582 with the old layout;
    every capacitor kept, 2443 fF), every configuration signs off on it (`extracted =`), and the
    design was re-centred on it (28 to 32). The rf bench takes 9 s a corner against 58 s.
28. **DC straps beyond the kit's current densities** (Y2). Failed: OD's Metal4 track and Metal5
    riser 2 um for 8.7 mA (4.4 mA/um against 2), VDD and VSS risers near 7 mA/um, X and S 3 um for
    7 mA; the docs said "sized at 1 mA/um", an assumption. Fix: `layout/density.py` holds the DC
    nets with their largest current at ff_cold (code 15 for OD, VDD, VSS: i_dac_c15_ma 9.37 mA; M1's
    7.05 mA) and the kit's limits; `layout/core.py` sizes every strap, via array and contact row
    from it and refuses a narrower one (tests/test_density.py). R_L's heads (one contact bar each,
    14 contacts for 7.05 mA against 24 needed) could not be mended in the layout: R_L became 9 um x
    19 um, the same 15.7 ohm (ngspice op at 27 C: 15.745 ohm both), 24 contacts a head. Shown:
    `make layout` draws every path within the table; DRC 0 and LVS match (core.toml).
29. **S22 -3 dB at the band top, OD's capacitance** (Y4). Failed: S22 -2.9 to -3.6 dB at 10-10.6
    GHz (cell-form sweep of the old circuits above); OD held 189 fF of wiring, 34 fF of it to GM.
    Fix: the DAC folded in two rows beside M3 with OD on TopMetal1 and VSS between it and GM (OD
    162 fF of wiring, 12 fF to GM; summed from the extracted netlist's C elements), and a series
    inductor Lo from C_c2 to the RFOUT pin, a pi with C(OD) and the pin's pad and ESD. Lo 0.8 /
    0.9 / 1.0 nH with L_x 3.0 nH: S22 worst -9.0 / -9.9 / -9.5 dB at ss_drop (cell-form sweep).
    Shown: S22 worst -10.12 dB at ss_drop (CI, project row s22).
30. **Band top fell at ss_drop after the fold.** Failed: S21 least 4.36 dB at ss_drop with L_L 4 nH,
    L_x 3.5 nH, Lo 0.7 nH (cell-form sweep). Cause: the fold and the VSS shield put GM's wiring from
    108 to 122 fF (GM to VSS 61 to 90 fF), on the L_x section. Fix: L_L 3.6 nH (+0.36 dB at
    ss_drop, NF +0.07 dB at ss_hot), L_x 3.1 nH, Lo 0.9 nH (cell-form sweep: 5.72 dB). Shown: S21
    least 5.58 dB at ss_drop with the final ladder (CI).
31. **No ESD at the RF pins** (Y3). Fix: the kit's diodevdd_2kv and diodevss_2kv at RFIN and RFOUT
    in circuits/brivane.spice (`sg13g2_esd.lib` in each configuration's `[spice] include`), the pair
    at RFIN in the ladder synthesis's pad element as two series R-C branches (diodevdd
    reverse-biased by VDD). With ESD and Lo 0.7 nH on the old ladder (cell-form sweep, old layout):
    S11 -9.41 dB worst (ss_hot), S21 least 5.29 dB (ss_drop). P1dB on the final circuits: -17.74 dBm
    worst (ss_cold) at mid-code (CI), against -18.54 dBm before; with and without the diodes on the
    final circuits -17.74 / -17.65 dBm at ss_cold (p1db, scratch top): their C-V costs under 0.1 dB.
32. **The match sat at the gate's Bode-Fano bound** (Z5). Failed: S11 -9.4 to -9.6 dB at every
    corner with the old ladder on the cell form (cell-form sweep). Cause: the amplifier at G, fitted
    as a series R-L-C over 3.1-10.6 GHz, has R 28.5 to 29.1 ohm and Ct 505 to 517 fF (synthesis, on
    the final core, L_L 3.6 / L_x 3.1 / Lo 0.9 nH); a lossless ladder then reaches at best a flat
    |Gamma| = exp(-pi R Ct / 36.3 ps) = 0.28 (-11.0 dB) over the band, and the tt ripple rule of
    the plan (|Gamma| <= 0.25 over 2.94-11.2 GHz) lies beyond it. (On the old layout: R 28 ohm, Ct
    490 fF, -10.4 dB.) Fix: the ladder re-synthesised with the rule as a guide, S11 <= -10 dB at
    every corner and the gain's droop (least value over the band against 6 GHz) weighed 1 dB of NF
    per dB at the hot corners. A larger Ls raises R but not R Ct: Ls 0.7 / 0.85 nH gave NF 5.80 /
    6.17 dB at ss_hot for S11 -10.0 dB (synthesis, old layout). Shown: S11 -10.02 dB worst (ss_hot),
    s11_stretch met (CI).
33. **Fault builds simulated a stale netlist, or failed.** Failed: with the cell form signed off,
    the replica fault's copy read the unpatched core_cells.spice ("not an extraction of this
    cell"), and the DAC fault's `make layout` stopped in the kit's PCell library
    (`/tmp/bondpad_code_pre.py` missing) while another layout ran (signoff run, faults). Cause: the
    builds drew the layout only; the kit's library writes its preprocessed modules under fixed names
    in the temporary folder and removes them. Fix: `build = "make extract"`; `make layout` runs with
    a temporary folder of its own. Shown: both circuit faults caught (CI).
34. **The model bench found no matched band** (Y1 probe). Failed: model_s21 gave no value when
    |S11| at 6 GHz was above -10 dB. Cause: the fitter read the input resonator's band edges at
    -10 dB, stricter than the row's -8 dB. Fix: the edges read at the row's -8 dB and written on the
    card as the resonator's own -10 dB points. Shown: model_s21 0.010 to 0.026 dB (CI).
35. **A supply with a bond wire** (Z1). Without a decap across the macro's supply, 1 nH + 0.3 ohm
    in VDD took S11 at tt to -8.98 dB (crossings, tt_bond, before the decap was drawn). Fix: 20.2 pF
    of cmim from VDD to VSS in the core (four 58 um plates under the RF rows). Shown: the crossings
    tt_bond and ff_cold_bond meet s11, s21, nf, mu and ring (CI).
36. **The s2p bench refused the cell-form netlist.** Failed: `make s2p` stopped with "SIGNOFF_NETLIST
    holds neither an extracted nor a schematic core" (s2p, tt). Cause: it knew the extracted core by
    Magic's opening line; signoff opens the project's own netlist with "extracted by the project".
    Fix: both lines read, the cell form labelled as the plots' source, Magic's split form apart
    (tests/test_s2pbench.py). Also, `make s2p` and `make records` started together both ran `make
    extract` and signoff refused the second ("another run is using ..."): run one extract first.
    Shown: make s2p, make plots and make records end to end (2026-12-23).
## Standby, pads and LEF (this revision)

Runs here: **wake dev run**, a scratch deck on the schematic (circuits of this revision, the kit's
corner libraries by hand): the macro from its DC state with EN low, EN raised at 20 ns through 1 kOhm,
a 20 mV-EMF 6 GHz tone behind 50 ohm at 5 ps steps, the tone's gain from two-cycle Fourier windows
against its value 175-180 ns after EN; the reference a PMOS mirror output from VDD (its diode on a
separate supply); **dev op**, the same circuits at their operating point.

What the switches cost awake: on the extracted core with the ladder as it was (101 pF decap, 50 fF pad
estimates and the ESD pair), S11 -10.269 / -10.027 dB and NF 4.112 / 5.405 dB at tt / ss_hot with the
switches, against -10.27 / -10.02 dB and 4.10 / 5.38 dB before them (rf, scratch copy of the ladder):
no S11, 0.01 to 0.03 dB of NF. The drawn pads then needed the ladder re-centred (S11 -9.3 to -9.6 dB
on the old ladder with the 8.45 pF decap, synthesis --eval); the output pi kept Lo 0.9 nH (S22
-10.39 dB worst at ss_drop, CI, against -10.12 dB before).

37. **Standby: IREF's series switch starved the bias at ss_cold.** Failed: with XSI 2 um the pin sat
    at 1.028 V of 1.08 V, the reference's output PMOS in triode (52 mV of Vsd), the supply current 4.2
    mA against 8.6 mA and the tone gain 1.9 dB (wake dev run, ss_cold, code 5). Cause: XSI's gate is at
    VDD and its source at NB (0.46 V at -40 C, ss): 0.6 V of gate drive on a high threshold. Fix: XSI
    10 um (2 fingers): IREF 0.60 V at ss_cold, 0.41 V at tt (dev op).
38. **Standby: the PMOS source switch cost I(M1).** Failed: XPF 240 um dropped 17 mV at ss_cold and
    took I(M1) 1.9 % low (5.266 against 5.369 mA, dev op against the circuits before EN). Cause: the
    replica feed's Vsd shrinks by the drop while its reference's Vsg does not (channel-length
    modulation). Fix: XPF 480 um (9 mV): I(M1) -1.0 % at ss_cold, -0.3 % at tt (dev op); the trim
    absorbs it.
39. **Wake: the bias lines were slow.** Failed: released from standby with every line parked at its
    off rail, VB1 (101 pF through R_SH) settled 450 ns after EN, VBPI (5.6 pF of gates slewed by its
    50 uA sink) 60 ns and VBP (4.8 pF of decaps) 110 ns (wake dev run, tt, coarse steps, no tone).
    Cause: slewing by the bias currents, in series (the feed is off until VBPI settles). Fix: VB1's
    decap 8.4 pF in the ladder (re-centred with it); VBPI parked at VSS behind a switched source rail
    VDDF (XPF), so that the feed turns on at once and charges VB1 while XMPR settles VBPI from below;
    VBP's decap 0.6 pF (4.8 pF before). Shown: wake 30 / 40 / 55 / 56 / 22 ns at tt / ss_hot /
    ss_drop / ss_cold / ff_cold at code 15 (wake dev run).
40. **Wake: the bits' gate decaps against VBP** (Z4). Failed: without them S21 at 6 GHz fell 1.5 dB
    (held code 14 against 7) and S22 went from -11.2 to -8.4 dB (rf, tt, schematic); with them and a
    50 uA reference VBP took 80 ns to settle at code 15 (wake dev run, tt). Cause: the four 0.6 pF
    decaps (at VDD while a bit is off) share their charge with VBP when the bits join it; without
    them OD's swing moves the gates through Cgd. Fix: decaps kept; the DAC's reference at four units
    (XMPD, XMN2: 200 uA, 150 uA over the bias budget). Shown: code 15 within 1 dB 30 ns after EN at tt,
    56 ns at ss_cold (wake dev run); S22 -11.17 dB, held code 7 (rf, tt, schematic).
41. **DRC of the drawn switches.** Failed: LU.b (the NMOS row, now 65 um, had ties only at its ends)
    and M3.b (XPF's drain and source stubs with two-cut pads on adjacent strips, 0.5 um apart).
    Fix: a tie mid-row; XPF's drain stub from its last drain strip (`mos(..., far=True)`). Shown: DRC 0
    (signoff run signoff/core.toml --only drc).

42. **Magic's `lef write` could not put the pins where the ports are labelled** (make lef). Failed:
    on build/gds/core.gds Magic read the labels (texts on 67/25 and 126/25) as plain text, so no PIN;
    after `readspice circuits/core.spice` made them ports, the default wrote each pin as its whole
    net on every layer, GatPoly included; `-pinonly` wrote a 10 nm square at each label point;
    `-toplayer` put Y and VSS on TopMetal1, though both are labelled on Metal5; growing a label to
    the metal under it (`select chunk`) found no metal6 under VDD's label (over the decap's MIM,
    36/0) and a 0.28 um sliver of G's 2 um pad (between its 24 Via4 cuts). Cause: Magic's tiles of
    a layer stop at vias and at the MIM, and the drawing carries no pin shapes (67/2). Fix: layout/lef.py in KLayout's Python: the merged piece of
    the labelled layer under each label is the PIN, the rest of Metal1 to TopMetal2 is OBS
    (tests/test_lef.py). Shown: signoff run signoff/core.toml, lef: 18 pins, 0 pieces of metal under
    no PIN or OBS, 261.71 by 368.23 um; SIGNOFF PASS.

## The RF pad block (signoff/rfpad.toml)

Runs: `signoff run signoff/rfpad.toml` (and `--only drc,lvs` while drawing) after `make extract-rfpad`.

43. **The pin's core side as a second port.** Failed: with CORE labelled on PAD's metal, lvs read "the
    ports PAD and CORE are shorted in the layout". With the kit's metal resistor marker between them
    (TopMetal1 res, 126/29, 1 um x 5 um) the kit's KLayout deck, which signoff runs on this cell for
    its ESD devices, extracted res_topmetal1 (3.6 mohm): "only in the layout: res_topmetal1"; and no
    schematic line for it was taken: the kit's CDL form `R1 PAD CORE 3.6m $[res_topmetal1] l=1u w=5u`,
    an R with a .model card and an X subcircuit around an R all read "the schematic holds ideal
    elements, which can't be drawn" (first drawing). Cause: pad, diodes and core side are one node,
    and signoff takes no schematic device for a metal resistor. Fix: one port PAD for that node,
    labelled on the pad and at the end of the core side's strap (circuits/rfpad.spice). Shown: lvs
    "2 devices and 3 ports match".
44. **The first drawing broke the kit's pad rules and doubled the pad's capacitance.** Failed: DRC
    Pad.d1R (the diodes' active areas 8.6 um from the passivation opening; 11.2 um recommended), then
    TM1.b / TM2.b notches, a 22 degree edge and Pad.fR (the strap's exit under 7 um) where the strap
    met the octagon's diagonals; PAD's wiring read about 75 fF in Magic with the pad's TopMetal1 ring
    (the 60 um pad alone: 31.2 fF with the ring, 15.8 fF without). Cause: the diodes 4 um from the
    pad's metal, the strap's corners on the diagonals, the ring under the pad's edge. Fix: the diodes
    6.7 um from the pad's metal (11.26 um from the opening), the strap leaving along the octagon's
    straight side and rising to full height 3 um out, TopMetal2 alone. Shown: DRC clean, PAD's wiring
    60.5 fF, c_pad 111.7 to 119.0 fF against at most 150 fF.

## The wake bench (EN pin)

45. **A wake frame took 13 minutes.** Failed: benches/wake.sp's first cut (gear, reltol 1e-4, a
    forcing pulse train of one breakpoint every 10 ps over a 200 ns awake period, 500 ps elsewhere)
    took 13 min 12 s for one 610 ns frame (181 713 points) on the extracted core at tt (scratch top
    with a crude EN, ngspice -b). Cause: the 6 GHz tone runs throughout, and the truncation-error
    control held every stretch near 5 ps, asleep too (the ladder carries the tone; with the tone at
    0 the same stretches ran at 500 ps); each breakpoint costs four points (ngspice cuts the step to
    a tenth after it and restarts at first order). Fix: trtol=1000 with a max step of one eighth of
    the tone's period throughout and the trapezoidal rule (`.option method=trap trtol=1000` in the
    deck, after the configuration's gear): 966 points over 20 ns against 4271 for breakpoints every
    20.8 ps, the gain 0.07 dB below the 2.5 ps reference (gear at the same uniform step read it
    4.7 dB low: its damping at 8 points a cycle on the ladder's resonances; trap's breakpoints
    0.08 dB, gear's 0.30 dB). With the frame at 150 ns awake and 150 ns of sleep, one run at a time
    (the machine shared): start A 65 s (14 916 points), start B 94 s (21 635 points), the bench's
    transient alone (a scratch script calling the bench's functions); ngspice -b of start A 61 s.
    The wake figure moved 0.1 ns with the step halved (12.49 / 12.39 ns, start A, mid-code, scratch top whose EN switches
    the load's supply by a PMOS header with the bias on). Timed at tt only. Left: start B is under
    2 min but not well under; the trim and four runs make about 5.5 min a corner.
46. **The wake fixture's trim read another mismatch sample.** Failed: S21 at 6 GHz of the wake
    fixture's AC reading (EN held high, the reference a PMOS mirror) against the rf bench's (ports,
    ideal 50 uA), every code, extracted core at tt, mismatch seed 7: -0.31 dB at code 0, -0.15 dB at
    the held code 5 (scratch top with an unused EN pin). Cause: the mirror's two PMOS stood before
    Xdut in the deck, so they drew their mismatch first and the macro drew other values than in the
    rf bench's fixture. Fix: the mirror after Xdut. Shown: +0.005 to +0.012 dB (seed 7), at most
    0.031 dB (seed 3), +0.023 to +0.057 dB without mismatch (the mirror's output at a larger Vsd than
    its diode); the held code 5 in both fixtures each time.
## Footprint and the largest input in standby

47. **The inductors at the kit's default width lose more than their model.** Failed: at the inductor2
    PCell's default 2 um trace and 2.1 um space, every inductor's estimated DC resistance (TopMetal2
    11 mOhm/sq, TopMetal1 leads 18 mOhm/sq; layout/spiral.py) exceeded the ind_q8 model's Rs of
    1.88 ohm/nH, which is also its DC resistance: L_L 3.6 nH read 8.6 ohm at best (6 turns) against
    6.8 ohm, L1 0.244 nH 1.8 ohm against 0.46 ohm. Cause: a 2 um trace 3 um thick carries the
    model's Q only in larger, wider spirals. Fix: `make footprint` takes the least outer diameter over
    2 to 20 um widths and 1 to 8 turns with the DC resistance within Rs: widths 3 to 11 um, sum of the
    parts' areas 431 001 um2 (doc/footprint.md). At RF the skin effect (1.6 um at 3.1 GHz) adds more:
    Q = 8 stays an assumption until an EM run.
48. **The standby bench's transient read a resonance low.** Failed: on the stand-in top level
    (tests/cases/standby_top.spice, a 1 kOhm / 1 nH tank, Q 23 at 7 GHz) the transient at 50 steps a
    cycle read the gate's peak 5 % under its AC figure (1.256 V against 1.319 V). Cause: the gear
    integration the benches run (method=gear) damps a high-Q resonance at coarse steps. Fix: 200 steps a
    cycle (1.3188 V); on the macro both step sizes read the same (tt).
49. **Standby: the gate-source swing, not the gate's, sets the largest input.** Seen: Ls (0.55 nH)
    lifts M1's source in antiphase to its gate, so |v(g) - v(s)| / EMF reads 1.30 against the gate's
    1.17 (tt, standby_in bench), 0.95 dB less input (4.10 against 5.05 dBm). At that input the
    transient's waveform is lopsided (+1.11 / -1.35 V at tt): M1 turns on over the positive
    half-cycles (a scratch run without the RFIN ESD pair read the same, -0.69 dB against -0.62 dB), so
    the largest |vgs| passes 1.32 V by 2 %; 0.2 dB less input keeps it at 1.319 V (scratch copy of the
    ff_cold run). The datasheet gives 3.8 dBm.

50. **Standby: two switches' drops past the margins they sit in** (Z2). Failed: XPC (4 um) in series
    with R_C dropped 15 to 21 mV, leaving VCAS 24 to 32 mV below VDD (ss_drop 32 mV) where M1's
    margin at the trough of a -20 dBm tone at ss_drop needs it within about 23 mV (entry 1); XSI
    (10 um) dropped 0.42 V at ss_cold with an ideal 50 uA into IREF, leaving a reference 0.20 V of
    compliance (dev op, code 5, the switch-drop table beside bias.spice's devices). Cause: both sized
    for their current alone, not against the headroom they take. Fix: both 40 um (4 fingers): XPC
    1.1 to 2.1 mV (VCAS 9 to 13 mV below VDD), XSI 1.1 to 13.7 mV (dev op, every corner).

51. **Wake: the bench's time step read the gain low at ss_drop.** Failed: at T/8 (20.8 ps, trapezoidal)
    the settled tone gain read 8.24 dB against 8.75 dB of S21 with EN held high, and the bench stopped
    on its own 0.5 dB check (wake, ss_drop, start A, held code 5; CI run of the first standby design);
    at tt the same step read 0.07 dB low. Cause: eight points a cycle under the trapezoidal rule on the
    ladder's and the load's resonances, worse at the slow hot corner. Fix: T/16 (10.4 ps); the
    4-cycle amplitude at 150 ns read 7.9 / 8.46 / 8.64 dB at T/8 / T/16 / T/32 (scratch copies of the
    bench's deck). Cost: about twice the run time.
52. **The planted standby fault stopped the bench instead of failing its row.** Failed: with XSI's
    gate on VDD the supply current stayed near 275 uA after EN fell, the bench's sleep measurement
    raised "never settle" and exited 2, so signoff saw no value for standby_tt and did not count the
    fault as caught (faults check of the same CI run). Cause: a current that never falls was treated
    as a broken run. Fix: it gives sleep_ns as a lower bound (the frame's 145 ns, over the row's
    100 ns: the bench refuses a frame whose bound would not be) with a note, and the standby readings
    as measured; a run that never woke still fails (tests/test_wakebench.py, test_wake_measure.py).
53. **A comment edit broke a planted fault's patch.** Failed: the project's CI on 49d1a35 exited 2;
    the faults check stopped with "patch exited with 1" on standby_iref_switch, so brivane ended
    SIGNOFF FAIL (reproduced by `.ci/run` in a fresh clone: the same error after 23 min). Cause: the
    last commit added comment lines beside XPI in circuits/bias.spice, inside the patch's context,
    and was taken as comment-only without a whole run. Fix: the patch rewritten on the current tree
    (its slipped line unchanged), and tests/test_fault_patches.py dry-runs every listed patch with no
    fuzz in `make test`, so moved context fails in seconds, before the spec run.
54. **The RF rows' Metal3 bars broke the wide-line space** (M3.e). Failed: 82 places of M3.e (0.24 um
    beside a line wider than 0.39 um over a run of more than 1 um) on the drawn core of 1a14ebf, each
    RF cell's source and drain bars (0.735 to 1.085 um wide) 0.23 um apart over 1.8 to 4.9 um (an
    outside run of the kit's rules; `layout/widespace.py` on that layout: the same 82). signoff's drc
    passed it: the kit's deck, with KLayout's default shielding, finds none of them. Cause: the bars
    were spaced for M3.b's 0.21 um alone. Fix: each bar 5 nm narrower, a multiple of 10 nm (0.73 to
    1.08 um), 0.24 um apart; a first cut at 0.725 um put the via stacks off the 5 nm grid and a
    TopMetal1 pad snapped to 1.635 um (TM1.a, the kit's deck by hand). `make widespace` checks M1.e/f
    and Mn.e/f, unshielded, in `make check`. Shown: 0 places on the core and the pad block, DRC 0 and
    LVS match (CI run of e6703f2); the kit's deck by hand (run_drc.py, main and maximal tables,
    density off) 0 errors (dev run). Cost: S11 at ss_hot -10.03 -> -10.01 dB (s11_stretch's margin
    0.01 dB), S21 least +0.02 dB (CI).

## Attempts at missed figures (current design)

These count on the cell-form design; the split form's attempts are in git.

### nf_stretch: band-mean NF <= 5 dB (stretch row; gates nothing; pending)

5.38 dB at ss_hot (CI), 5.27 dB at ss_drop, met at the other three corners. Share of F - 1 at ss_hot,
held code 8, at 6 / 10.6 GHz (noise, schematic): Rf with C_f and Lf 23.2 / 7.7 %, M1 19.4 / 23.0 %,
M2 14.2 / 27.8 %, the ladder and Ls 12.5 / 9.9 %, the DAC 11.1 / 14.2 %, M3 7.6 / 9.4 %, R_B with
XMU 6.4 / 2.4 %, R_L and L_L 3.7 / 2.3 %. The DAC is not the large share (Y5): with its whole share
gone, F - 1 at 6 GHz would fall by 11 %, about 5.05 dB band mean at ss_hot (estimate), so the choke
or degeneration of the DAC was not fitted. Attempts (cell-form sweep, five corners):

| attempt | change | NF ss_hot | what else |
|---|---|---|---|
| (1) | Ls 0.45 nH, ladder re-synthesised for NF with S11 <= -9 dB | **5.11** | S11 -9.01 dB (s11_stretch missed); S22 -9.72 dB at ss_drop (row s22 missed); codes 3 to 5 |
| (2) | Rf 250 ohm (rsil 35 um, core redrawn); and with Lf 1.8 nH | 5.26; 5.29 | S21 least 5.07; 4.58 dB at ss_drop; S22 -8.78; -8.74 dB |
| (3) | Ls 0.45 nH, ladder re-synthesised with S11 <= -9.6 dB | 5.25 | S22 -9.71 dB at ss_drop (row s22 missed); S11 -9.61 dB |

Best figure 5.11 dB (1), not taken: it misses the project row s22 and the stretch row s11_stretch,
and still misses 5 dB. Ls above 0.55 nH raises the NF (32). The floor is the front end (M1, M2,
the ladder: 46 % of F - 1 at 6 GHz, 61 % at 10.6 GHz) with Rf next.

### S21 >= 6 dB at every corner (aim; row s21 limit 5 dB met)

5.58 dB at ss_drop (CI). (a) L_x 3.0 nH, Lo 0.9 nH: 5.80 dB, S22 -9.90 dB (row s22 missed); (b)
L_x 3.0 nH, Lo 0.8 nH: 5.93 dB, S22 -9.02 dB; (c) the ladder with S11 <= -10.3 dB: 5.44 dB (all
cell-form sweeps, old ladder for (a) and (b)). The S22 row binds L_x and Lo; the droop at ss_drop
(-3.2 dB from 6 GHz) is the hot, high-rsil load's.

### Pulse fidelity >= 0.95 and group delay (aim; no row)

Fidelity 0.894 to 0.902 at the five corners, group delay spread 95 to 126 ps (rf, CI, the records
bench's pulse through the measured S21). Across every cell-form sweep above the fidelity moved only
between 0.883 and 0.921; the spread follows the band's tilt at the hot corners and the ladder's
group delay at the band edges, which no top-level inductor moved by more than 0.03.

### Open budgets with no row

- C_X <= 100 fF: 121.8 fF at 6 GHz on the schematic (op, tt; R_L's 9 um body adds 6 fF) plus
  93 fF of drawn wiring. Earlier attempts (git) traded the slow part's reach.
- C(OD) <= 150 fF at code 15: the DAC 152 fF at ss_cold, 146 fF at tt (op, schematic), plus
  162 fF of drawn wiring.
