Brivane design review table
===========================

One table for every finding of the design reviews: R1 to R13 (the plan's review), S1 (the second
review's case 1), V1 to V10 (the review of the first cut), W1 to W5 (the review of the revised
plan), and X1 to X4 (the crossings beyond the five corners). Each row gives the failing case, its
severity, the fix (or the reason for none), the test or run that covers it, its figure with the
run that made it, and the status.

Runs named in the table (all on the commit whose README results table quotes the CI run):

- **CI**: ``.ci/run`` in a fresh clone (``make check``: the unit tests, ``make layout``, then
  ``signoff run`` on ``signoff/brivane.toml``, ``signoff/core.toml`` and
  ``signoff/crossings.toml``). Every row of ``brivane.toml`` and ``crossings.toml`` runs on the
  drawn core's **extracted** netlist (Magic, capacitance only) inside the schematic top level
  (ladder and lumped inductors); signoff's own table labels these rows "on the schematic"
  because the top level is a schematic, while each run's netlist holds the extracted core.
- **rf / p1db / tran (CI)**: the figures those benches printed in the CI run (extracted core).
- **review**: ``make review``: the op, swing, igate and noise benches at the five corners on the
  **schematic** (they probe devices by name); outputs in ``build/review/``.
- **crossings**: ``signoff run signoff/crossings.toml`` (extracted core), also in CI.
- **tests**: ``make test`` (pytest, ``tests/``).
- **sweep**: a scratch run of the rf sequence on the extracted core with top-level values varied
  (``doc/design-notes.md``); its deck is not kept.

Severity: *high* = a binding row would fail; *medium* = a budget or a figure the review asks for;
*low* = a bench or test defect with no row behind it.

.. list-table::
   :header-rows: 1
   :widths: 5 20 6 22 17 22 8

   * - label
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - figure (run)
     - status
   * - R1
     - net D3 meant both M3's drain and the code MSB: a latch through the DAC at mid-code
     - high
     - M3's drain is OD; only the code pins are D*
     - op bench at tt: V(D3), V(OD), S21(6 GHz) at codes 7 and 8
     - V(D3) 1.200 V (rail), V(OD) 0.567 V (0.14 V below M3's VGS by design, W2), S21 10.75 to
       10.91 dB, +0.16 dB from code 7 to 8 (review, tt, schematic)
     - closed
   * - R2
     - rfmode=1 brings RGO = 40 ohm per instance: one M1 instance puts 40 ohm at the gate
     - high
     - M1 as m = 18 RF copies (drawn as 18 rfnmos cells), M2 14, M3 14
     - igate bench: rg of the chosen form against one instance
     - rg 2.56 ohm (18 copies) against 40.3 ohm (one instance) (review, igate, every corner);
       the extracted core carries the drawn fingers (558 MOS finger by finger)
     - closed
   * - R3
     - trim reach of a linear DAC
     - high
     - current law 1.0 + 0.5 code mA; see W3 for the reach targets
     - rf bench trim lines at ss_hot and ff_cold (1.2 V, 27 C); trim_yield
     - slow part code 15: 11.17 dB; fast part code 0: 2.91 dB (rf, CI); 30 of 30 samples
       within 0.5 dB, trim error -0.14 to +0.15 dB, codes 8 to 9 (trim_yield, CI)
     - closed
   * - R4
     - a 10 pF VB1 decap is no AC ground for L2
     - high
     - 101 pF decap (12 cmim of 75 um, inside the model's range) in the ladder's synthesis; L2 and
       C2 on VB1; replica >= 0.25 mA
     - rf bench: S11 from 2.9 to 3.5 GHz; tran: settle_ns
     - S11 <= -10.38 dB over 2.9 to 3.5 GHz at every corner (rf, CI); settle 270 to 657 ns
       (tran, CI)
     - closed
   * - R5
     - shunt peak cannot hold with a CS stage on X: band top falls
     - high
     - L_x between X and Y, Lf in Rf's branch at the top level, L_L, L_x and Lf centred on the
       extracted core
     - rf bench: tilt S21(10.6) - S21(6) at tt; op bench: C_X, C_Y
     - tilt -1.84 dB at tt (target >= -2 dB) (rf, CI); C_X 116 / 114 fF, C_Y 89 / 103 fF at 6 /
       10.6 GHz (review, op, tt, schematic), plus drawn wiring 88 fF on X and 9 fF on Y
       (extraction)
     - tilt closed; C_X budget (100 fF) missed, see W4 row and design notes
   * - R6
     - the code held from 27 C loses gain at 105 C; the DAC's drain capacitance
     - high
     - gates switched, no series switch; gain budget at ss_hot with the held code
     - rf at ss_hot with the held code and with code 15; C(OD) at codes 0 and 15
     - band minimum 6.08 dB at ss_hot (held code 8), 7.26 dB at code 15 (rf, CI); C(OD) of the
       DAC 131 to 146 fF at tt, 139 to 158 fF at ss_hot (review, op, schematic)
     - s21 met; C(OD) at code 15 over 150 fF at the slow corners (open budget)
   * - R7
     - a 6.02 dB pad test cannot catch a noise source at the wrong temperature
     - medium
     - noiseless source resistor plus 4kT0Rs in the measurement
     - pad NF at 16.85, 105, -40 C
     - 6.02 / 6.91 / 5.33 dB within 0.02 dB (tests: test_measure)
     - closed
   * - R8
     - S11 margin smaller than the termination drift
     - high
     - ladder and Ls centred on the extracted core at every corner (W4)
     - s11 at every corner; Re{Zin} at 6 GHz; Ls +-15 %
     - S11 <= -11.27 dB at every corner (ff_cold worst) (rf, CI); Re{Zin} at M1's gate 41.4 /
       40.7 / 39.5 ohm at ff_cold / tt / ss_hot; 37.1 / 43.6 ohm with Ls -15 % / +15 % at tt
       (review, op, schematic)
     - closed
   * - R9
     - the cascode's headroom binds at 105 C
     - high
     - ss_drop corner; VCAS set near VDD on purpose (W1)
     - swing bench at ss_drop and ss_cold; p1db at ss_drop
     - M1 70.6 / 78.3 mV, M2 223 / 322 mV at the trough of a -20 dBm tone at ss_drop / ss_cold
       (review, swing, schematic); P1dB -16.9 dBm at ss_drop (p1db, CI)
     - closed
   * - R10
     - the back end's noise share below its floor
     - medium
     - Friis budget; Rf 286 ohm; DAC at Vov >= 0.25 V
     - noise bench: per-block shares at 6 and 10.6 GHz at the held code
     - ss_hot: back end 49.6 / 34.8 %, M1 18.8 / 23.5 %, M2 14.3 / 27.3 %, input network 11.8 /
       9.1 % (review, noise, schematic); NF band mean 5.12 dB at ss_hot (rf, CI)
     - closed (nf met); the back end stays the largest share
   * - R11
     - mirror ratio 120 gives large current spread
     - high
     - replica at 1/18 (354 uA)
     - the rf bench prints M1's current for each mismatch sample
     - I(M1) 5.81 to 6.49 mA, sigma 0.16 mA (2.7 %) over 30 samples (trim_yield, CI)
     - closed
   * - R12
     - ind_q8 as a series R only
     - medium
     - series Rs and shunt Rp
     - unit test of Q
     - Q 8.0, 9.57, 8.0 at 3.1, 5.73, 10.6 GHz (tests: test_measure)
     - closed
   * - R13
     - ngspice's ``pwr`` and a port plus 50 ohm
     - medium
     - tones by their EMF; no resistor added to a port
     - tran deck and p1db bench on the 6 dB pad stand-in
     - tran gain -6.02 dB without pads; the p1db bench's small-signal gain equals the pad's
       analytic S21 within 0.01 dB at the held code and at mid-code (tests: test_decks,
       test_p1dbbench)
     - closed
   * - S1
     - extracted rows judged on the schematic (second review, case 1)
     - high
     - the core is a listed cell with its ``layout`` key in ``brivane.toml`` and
       ``crossings.toml``; benches include only the top level
     - every row's run
     - each run's netlist holds "core, extracted by Magic" (558 MOS); the notes list only ind_q8
       and ladder as simulated from SPICE (CI)
     - closed
   * - V1
     - the DAC's upper half buys little; the typical part trimmed to code 4, P1dB -19.0 dBm there
     - medium
     - Lf 2.5 nH so that parts land at codes 5 to 9; the p1db bench finds the held code by its own
       trim search and prints both figures
     - p1db bench at every corner
     - P1dB at the held code -18.2 / -16.9 / -17.3 / -19.0 / -19.6 dBm (codes 7 / 8 / 7 / 7 / 5),
       mid-code -17.5 / -16.9 / -16.9 / -18.5 / -17.8 dBm at tt / ss_hot / ss_drop / ss_cold /
       ff_cold (p1db, CI)
     - closed
   * - V2
     - Lf inside ``outstage``, so inside the drawn core
     - high
     - Lf (2.5 nH) is an ind_q8 at the top level between the core's ports F and GM
     - LVS of the core (ports F, GM on metal)
     - DRC 0, LVS match with 18 ports (core.toml, CI)
     - closed
   * - V3
     - benches could not take an extracted core
     - high
     - the core is one cell whose schematic includes its blocks; benches include only
       ``circuits/brivane.spice``; M1's current is Ls's branch current, the replica's that of
       XRSR at the top level
     - every bench on the extracted core
     - i_m1_ma and mirror_ratio printed at every corner on the extracted core (rf, CI)
     - closed
   * - V4
     - VCAS rode on VDD by accident
     - high
     - VCAS = VDD - 25 uA x R_C (rsil 280 ohm), decoupled 2.4 pF; described beside the devices
     - op bench: every bias device's Vds - Vdsat at every corner
     - VCAS drop 7.3 to 11.1 mV; every bias device saturated at every corner but M2R at ff_cold
       (-41 mV, where the mirror ratio stays 1.007); least of the others 53 mV (XMP5, ss_drop)
       (review, op, schematic)
     - closed
   * - V5
     - the replica did not copy M1
     - high
     - M2R's drain on XR (level shift 0.16 V above VB1), replica source resistor XRSR = 18 x Ls's
       DC resistance at the top level
     - rf bench: I(M1) / (18 I(replica)) at every corner
     - 1.012 / 1.014 / 1.030 / 0.997 / 1.007 at tt / ss_hot / ss_drop / ss_cold / ff_cold (rf,
       CI); the ss_drop figure is XRSR's rsil temperature coefficient against ind_q8's flat Rs
     - closed (within 3 %, ss_drop at the edge)
   * - V6
     - noise shares taken at code 8
     - low
     - the noise bench runs the same trim search and holds that code
     - noise bench prints held_code
     - held codes 5 / 8 / 4 / 4 / 4 (schematic) (review, noise)
     - closed
   * - V7
     - M1's headroom checked statically
     - high
     - swing bench: a -20 dBm 6 GHz tone, margins at the trough
     - swing bench at ss_drop and ss_cold
     - see R9 and W1
     - closed
   * - V8
     - induced gate noise referred to the wrong capacitance, top-up at tt values everywhere
     - high
     - delta referred to the intrinsic Cgs at the bias point (the model's cgs), read at every
       corner; the kit's gate noise is present, so the Fig. 19 top-up is removed
     - igate bench at every corner
     - delta 2.63 / 2.55 / 2.55 / 2.59 / 2.64 at 6 GHz, f^2 within 0.03 %, igate_present = 1 at
       every corner (against 0.77 to 0.94 referred to Im(i_s)/w) (review, igate)
     - closed: every NF is "kit model's gate noise"
   * - V9
     - mu's least value sits at the 0.1 GHz edge
     - low
     - the rf bench also prints mu's least value from 2 to 30 GHz
     - rf bench at every corner
     - mu_min 1.0145 (ff_cold, at 0.1 GHz); mu_min_2g30 >= 1.0286 at every corner (rf, CI)
     - closed
   * - V10
     - a dead DAC trims without an error
     - medium
     - ``trim.search`` raises TrimError naming the codes for a flat table or readings not
       monotonic in code order
     - unit tests, both directions
     - tests pass (tests: test_trim)
     - closed
   * - W1
     - "every bias device saturated" cannot hold for VCAS
     - high
     - VCAS a defined drop below VDD (V4)
     - swing bench at ss_drop and ss_cold: M1's and M2's margins at the trough of -20 dBm
     - M1 70.6 / 78.3 mV, M2 223 / 322 mV (mid-code); at the held code M1 70.8 / 78.5 mV
       (review, swing, schematic)
     - closed
   * - W2
     - the DAC's compliance: MSB 64 mV below Vsdsat at the slow corners
     - high
     - OD's DC level 0.14 V below M3's VGS: R_B (4.5 kOhm) as the DC feedback, a PMOS source
       from VBPI into GM, C_f in Rf's branch
     - swing bench: DAC Vsd - Vsdsat at the trough of OD's swing, mid-code and held code
     - 77 / 92 / 140 mV (mid-code) and 77 / 191 / 231 mV (held code) at ss_hot / ss_drop /
       ss_cold; M3 keeps 61 / 41 mV at ff_cold (review, swing, schematic)
     - closed
   * - W3
     - re-centring at mid-code uses up the slow part's reach
     - high
     - gain ahead of the DAC set on the extracted core (Lf, L_L, L_x, Rf)
     - rf bench trim lines at 1.2 V, 27 C; trim_yield on the extracted core
     - slow part 11.17 dB at code 15 (>= 10.5); fast part 2.91 dB at code 0 (<= 9.5); steps
       0.3 to 0.55 dB over codes 5 to 9 (rf, CI); trim_yield 30 of 30 (CI)
     - closed
   * - W4
     - a 0.3 dB NF allowance for extraction is too small
     - high
     - M1 and M2 drawn and extracted first; the ladder and Ls centred on the extracted core
       (``ladder_synth --core``); every row on the extracted core
     - nf and s11 on the extracted core at every corner
     - NF 5.12 dB (ss_hot), 4.99 dB (ss_drop), S11 <= -11.27 dB (rf, CI). The extraction added
       19 % to M1's Cgg and 88 to 173 fF of wiring on X, GM and OD (extraction)
     - closed; S21 aim of 6 dB missed at ss_drop (5.45 dB, row met), see design notes
   * - W5
     - the model fault's examples would not be caught
     - high
     - the replica's feed a quarter short is caught by no row here (the trim takes up the gain;
       NF 5.59 dB at ss_hot, limit 6); planted instead: the feed at half its fingers (M2R's 4
       copied for XMP5's 8), schematic and layout alike (``tests/faults/replica_feed_half.patch``)
     - the ``[[fault]]`` aimed at ``spec:nf``; the model bench on a copy with the patch applied
     - caught by nf: 6.88 dB at ss_hot, 2 corners outside (CI, faults). Moves the model's fit: a0
       15.94 to 13.77 dB at tt and 13.73 to 11.34 dB at ss_hot, en_white +57 % / +67 %, en_f2
       +72 % at tt, the model's NF 3.86 to 5.21 dB at tt (model bench, extracted core, fault copy).
       Quarter short: every row met, I(M1) 4.64 mA at tt (rf and tran, extracted, fault copy)
     - closed
   * - X1
     - crossing ff, 1.08 V, 105 C (ff_hot_low)
     - medium
     - none needed: every row met
     - crossings (rf)
     - S11 -11.83 dB, S21 5.61 dB, NF 4.80 dB, mu 1.021, held code 6 (crossings, CI)
     - met (kept as rows of crossings.toml)
   * - X2
     - crossing ss, 1.32 V, 105 C (ss_hot_high)
     - medium
     - none needed
     - crossings (rf)
     - S11 -12.38 dB, S21 6.98 dB, NF 4.68 dB, mu 1.024, held code 8 (crossings, CI)
     - met
   * - X3
     - ss with rsil and MIM at bcs, 1.08 V, 105 C (ss_pas_bcs)
     - medium
     - none needed
     - crossings (rf)
     - S11 -11.89 dB, S21 6.04 dB, NF 5.14 dB, mu 1.020, held code 9 (crossings, CI)
     - met
   * - X4
     - ff with rsil and MIM at wcs, 1.32 V, -40 C (ff_pas_wcs)
     - medium
     - none needed
     - crossings (rf)
     - S11 -11.89 dB, S21 9.45 dB, NF 3.05 dB, mu 1.022, held code 5 (crossings, CI)
     - met

Second review, case 1 (S1)
--------------------------

Held. The specification holds S11, S21, NF and mu, and the model's agreement, on the *extracted*
core at every corner, but the benches sat in ``signoff/brivane.toml`` (kind models) and would have
kept simulating the schematic after the core was drawn; drawing also removed the ``Cw*`` wire
estimates, so the schematic would have turned more optimistic while DRC and LVS stayed clean.
Closed: the core is a listed cell with its ``layout`` key, every bench takes it from the
configuration's cells, and every row runs on its extracted netlist (table above); the model bench
fits the model from block runs of the extracted core at each corner (model_s21 0.014 to 0.029 dB, CI).

Open budgets (no row behind them)
---------------------------------

- C_X <= 100 fF: 116 fF on the schematic (M2's drain and R_L), plus 88 fF of drawn wiring, most
  of it inside M2's RF cells. Three attempts (M2 at 100 um, M3 at 72 and 60 um) traded reach and
  NF against it (design notes); the band top is held by L_x, Lf and L_L instead.
- C(OD) <= 150 fF: the DAC alone reads 158 fF at code 15 at the slow corners (schematic), and the
  drawn core adds 173 fF of wiring on OD; the output's pole sits above the band with Lf.
- Electromigration of OD's and X's straps: sized at 1 mA/um, assumed; the kit's current-density
  table (a PDF) was not read here.
