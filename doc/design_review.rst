Brivane design review table
===========================

One table for every finding of the design reviews: R1 to R13 (the plan's review), S1 (the second
review's case 1), V1 to V10 (the review of the first cut), W1 to W5 (the review of the revised
plan), X1 to X4 (the crossings beyond the five corners), Y1 to Y5 (the review of the drawn core),
Z1 to Z5 (the review of the revision after it; Z2 to Z4 are closed by the standby mode, pin EN) and
G1 (a gap in the documents), and the parts built beside them (the RF pad block, the LEF abstracts,
the wake bench and its planted fault, the macro's footprint and the largest input in standby:
"Parts of this revision", below).
Each row gives the failing case, its severity, the fix (or the reason for none), the test or run
that covers it, its figure with the run that made it, and the status.

Runs named in the table:

- **CI**: ``.ci/run`` in a fresh clone (``make check``: the unit tests, ``make widespace``, ``make
  extract``, then ``signoff run`` on ``signoff/brivane.toml``, ``signoff/core.toml``,
  ``signoff/crossings.toml`` and ``signoff/rfpad.toml``). Every row of ``brivane.toml`` and ``crossings.toml`` runs on the
  drawn core's **extracted** netlist in the kit's cell form (``build/extracted/core_cells.spice``:
  Magic's, capacitance only, with each drawn RF cell's fingers merged into one instance by
  ``layout/cellform.py``) and the drawn RF pad blocks' own extracted netlist
  (``build/extracted/rfpad_cells.spice``) inside the schematic top level (ladder, lumped inductors);
  signoff's own table labels these rows "on the schematic" because the top level is a schematic.
  Rows R1 to W5 quote the CI runs of the split form (before this revision) where they give no
  later run; the X, Y and Z rows quote the cell-form runs.
- **rf / p1db / tran (CI)**: the figures those benches printed in the CI run (extracted core).
- **review**: ``make review``: the op, swing, igate and noise benches at the five corners on the
  **schematic** (they probe devices by name); outputs in ``build/review/``. **op** and **noise**
  alone name one such bench run at one corner.
- **crossings**: ``signoff run signoff/crossings.toml`` (extracted core), also in CI.
- **tests**: ``make test`` (pytest, ``tests/``).
- **sweep**: a scratch run of the rf sequence on the extracted core with top-level values varied
  (``doc/design-notes.md``); its deck is not kept. **synthesis**: ``brivane/ladder_synth.py --core
  build/extracted/core_cells.spice`` (predictions).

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
     - S11 over 2.9 to 3.5 GHz -9.04 dB at tt, -8.60 to -9.50 dB over the corners (rf,
       ``s11_lo_max_db``, CI; the ladder re-centred for the cell form puts its low edge's ripple
       there); S11 over the band 3.1-10.6 GHz -10.02 dB worst; settle 269 to 654 ns (tran, CI)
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
     - S11 <= -10.02 dB at every corner (ss_hot worst) (rf, CI, cell form); Re{Zin} at M1's gate
       41.4 / 40.7 / 39.5 ohm at ff_cold / tt / ss_hot; 37.1 / 43.6 ohm with Ls -15 % / +15 % at tt
       (review, op, schematic, before this revision); the match's bound on the cell form: Z5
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
     - ss_hot: back end 48.3 / 33.7 % (Rf 23.2, DAC 11.1, M3 7.6, R_B with XMU 6.4 % at 6 GHz: Y5),
       M1 19.4 / 23.0 %, M2 14.2 / 27.8 %, input network 12.5 / 9.9 % (noise, schematic); NF band
       mean 5.38 dB at ss_hot (rf, CI)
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
     - NF 5.38 dB (ss_hot), 5.27 dB (ss_drop), S11 <= -10.02 dB (rf, CI), on the cell form (Y1);
       wiring on X, GM and OD 93, 122 and 162 fF (extracted netlist)
     - closed; S21 aim of 6 dB missed at ss_drop (5.58 dB, row met), see design notes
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
     - S11 -10.49 dB, S21 5.70 dB, NF 5.12 dB, mu 1.023, held code 4 (crossings, CI)
     - met (kept as rows of crossings.toml)
   * - X2
     - crossing ss, 1.32 V, 105 C (ss_hot_high)
     - medium
     - none needed
     - crossings (rf)
     - S11 -10.40 dB, S21 7.32 dB, NF 4.91 dB, mu 1.025, held code 6 (crossings, CI)
     - met
   * - X3
     - ss with rsil and MIM at bcs, 1.08 V, 105 C (ss_pas_bcs)
     - medium
     - none needed
     - crossings (rf)
     - S11 -10.17 dB, S21 6.36 dB, NF 5.36 dB, mu 1.020, held code 7 (crossings, CI)
     - met
   * - X4
     - ff with rsil and MIM at wcs, 1.32 V, -40 C (ff_pas_wcs)
     - medium
     - none needed
     - crossings (rf)
     - S11 -10.30 dB, S21 9.09 dB, NF 3.27 dB, mu 1.023, held code 3 (crossings, CI)
     - met
   * - Y1
     - the rows ran on Magic's split form of the RF cells (each finger an ng=1, rfmode=1 instance),
       which the kit's per-instance RF model does not describe: M1's Cgg 413 fF against 302 fF as
       its 18 cells; the ladder and Ls were centred on it
     - high
     - ``layout/cellform.py`` (``make extract``) merges each drawn cell's fingers into one instance
       of the cell (w, ng, rfmode=1, m for the cell count, junction areas per cell, every capacitor
       kept); every configuration signs off on it (``extracted =``); the design re-centred on it
     - tests/test_cellform.py (merge, capacitance kept, an undividable group, an unknown cell size,
       missing and garbled input); every row on the cell form in CI
     - same circuits, cell form: S21 4.23 dB at ss_drop, S11 -8.79 dB at ss_hot (sweep) against
       5.45 / -11.27 dB split; after the re-centring S11 -10.02 dB (ss_hot), S21 5.58 dB (ss_drop),
       NF 5.38 dB (ss_hot) (CI); 319 devices, 2522 fF of wiring
     - closed
   * - Y2
     - DC straps beyond the kit's current densities; the docs said "sized at 1 mA/um"
     - high
     - ``layout/density.py``: the DC nets with their largest current (ff_cold; code 15 for OD, VDD,
       VSS) and the kit's limits; ``layout/core.py`` sizes every strap, via array and contact row
       from it and refuses a narrower one; OD, VDD and VSS trunks on TopMetal1; R_L 9 um wide for
       its head contacts
     - tests/test_density.py (34 tests: widths and cuts per layer, the refusal, unknown and garbled
       entries); ``make layout`` (every path checked); DRC and LVS (core.toml)
     - OD 9.37 mA (code 15, ff_cold) on 1.64 um TopMetal1; X, S, P 7.05 mA; R_L's heads 24 contacts
       (14 at 5 um); DRC 0, LVS match (CI)
     - closed
   * - Y3
     - no ESD at RFIN or RFOUT
     - high
     - the kit's diodevdd_2kv and diodevss_2kv at each RF pin, now drawn with the kit's bond pad as
       the pad block rfpad (circuits/rfpad.spice) in circuits/brivane.spice, inside the ladder
       synthesis's pad element (--pad) and the output pi
     - every rf row with the pad blocks; p1db; rfpad.toml's c_pad row
     - S11 -10.03 dB, S22 -10.39 dB worst (CI); P1dB -17.85 dBm worst at mid-code, -19.78 dBm at the
       held code (p1db, CI); c_pad 111.7 to 119.0 fF (CI)
     - closed
   * - Y4
     - S22 -3.1 to -3.7 dB at the band top: OD about 400 fF, 189 fF of it wiring, 34 fF to GM
     - high
     - the DAC folded beside M3, OD on TopMetal1 with VSS between it and GM; the series inductor Lo
       (0.9 nH, ind_q8) from C_c2 to the RFOUT pin; project row s22 (<= -10 dB)
     - rf bench ``s22_max_db`` at every corner (row s22); C elements summed on OD in the extracted
       netlist
     - OD wiring 162 fF (12 fF to GM); S22 -10.12 dB worst at ss_drop (CI)
     - closed
   * - Y5
     - the DAC's channel noise at OD never separated from the back end
     - medium
     - the noise bench's groups split (M3, DAC, Rf with C_f and Lf, R_B with XMU); no choke or
       degeneration fitted: the DAC is not the large share
     - noise bench at ss_hot (schematic, held code 8)
     - share of F - 1 at 6 / 10.6 GHz: Rf 23.2 / 7.7 %, DAC 11.1 / 14.2 %, M3 7.6 / 9.4 %, R_B and
       XMU 6.4 / 2.4 %, M1 19.4 / 23.0 %, M2 14.2 / 27.8 % (noise); nf_stretch 5.38 dB at ss_hot
       (CI), three attempts, best 5.11 dB (design notes)
     - open (nf_stretch pending)
   * - Z1
     - no decap across the macro's supply; every bench fed VDD from an ideal source
     - medium
     - four cmim of 58 um (20.2 pF) from VDD to VSS in the core; the rf bench and tran deck take a
       bond wire (lbond, rbond) from corner parameters
     - crossings tt_bond and ff_cold_bond (1 nH + 0.3 ohm): s11, s21, nf, mu and ring
     - S11 -10.24 / -10.22 dB, S21 8.28 / 9.49 dB, mu 1.022 / 1.015, ring -72.9 / -74.7 dB
       (crossings, CI); S11 -8.98 dB at tt_bond before the decap (crossings)
     - closed
   * - Z2
     - standby current: the 50 uA reference counts in the supply, a branch switched off with its gate
       node held stays on or adds a drop where the headroom is tens of mV; an ideal IREF drives the
       pin to volts
     - high
     - EN buffer and switches in bias: IREF's path opened (XSI) and the pin tied to VDD (XPI), the
       sinks' gate line grounded (XNB), the PMOS sources on a switched rail VDDF (XPF), R_C switched
       (XPC) and VCAS grounded (XNC), VB1 and VBPI parked at VSS, VBP at VDD (the DAC off at its
       gates, no switch in its path); a table of every DC branch, its switch and that switch's drop
       beside bias.spice's devices; the wake bench's reference a PMOS mirror output (its compliance),
       not an ideal source; IREF's standby state in the pin table
     - wake bench, rows standby_tt (<= 2 uA at tt) and standby (<= 20 uA, every corner), from the
       transient; dev op (the switch drops at every corner); the planted fault (XSI's gate on VDD)
     - standby 0.17 uA at tt, 0.56 uA worst (ss_hot) (wake, CI); switch drops: XSI <= 13.7 mV, XPF
       <= 2.8 mV (the feed keeps 51 mV over Vsdsat at ss_drop), XPC <= 2.1 mV (VCAS 9 to 13 mV below
       VDD); I(M1) -0.09 to -0.25 % against the circuit before the switches (dev op, schematic);
       the fault read 275 uA at tt (faults, CI)
     - closed
   * - Z3
     - charge held on decaps leaks in milliseconds at 105 C, and a power-up with EN low never fills
       it: the wake was a cold start of 356 to 657 ns (tran) against a 100 ns row
     - high
     - nothing held: every bias line driven in standby, so an unbounded sleep and a power-up with EN
       low reach the same DC state; VB1's decap 101 -> 8.45 pF inside the re-centred ladder (the
       replica charges it through R_SH); VBPI parked at VSS behind VDDF, so that the feed turns on at
       once; VBP's decap 4.8 -> 0.6 pF
     - wake bench: start A from the DC point with EN low (an unbounded sleep), start B a 100 ns
       power-up with EN low, both at the held code; row wake (<= 100 ns, every corner); row sleep
     - wake 30.7 / 43.6 / 52.9 / 58.4 / 22.9 ns at tt / ss_hot / ss_drop / ss_cold / ff_cold, start B
       within 0.4 ns of start A; sleep 30.7 ns worst (wake, CI); the 101 pF decap took 450 ns (design
       notes 39)
     - closed
   * - Z4
     - the wake depends on the trim code: the DAC's reference and the bits' gate decaps share charge
     - medium
     - the DAC's reference at four units (XMPD, XMN2: 200 uA, 150 uA over the bias budget), its
       decap 0.6 pF; the bits' gate decaps kept (without them S21 at 6 GHz fell 1.5 dB and S22 went
       to -8.4 dB at tt, design notes 40)
     - wake bench at the held code and at code 15 (start A)
     - code 15 within 1 dB 30.7 / 58.4 ns after EN at tt / ss_cold against 29.8 / 56.9 ns at the held
       code (wake, CI)
     - closed
   * - Z5
     - the tt rule \|Gamma\| <= 0.25 over 2.94-11.2 GHz costs band-top gain on the cell form's gate
     - high
     - the synthesis bounded by the rows with margin (S11 <= -10 dB every corner, the gain's droop
       weighed beside NF at the hot corners), the tt rule a guide; the gate's Bode-Fano bound
       computed by the synthesis
     - synthesis (gate R and Ct fitted as a series R-L-C); rf rows at every corner
     - R 28.5 to 29.1 ohm, Ct 505 to 517 fF: flat \|Gamma\| >= 0.28 (-11.0 dB) (synthesis); S11
       -10.02 dB worst, S21 5.58 dB at ss_drop, NF 5.38 dB at ss_hot (CI)
     - closed
   * - G1
     - the RF figures took VSS as the ports' own ground unstated; inductance shared with the ports'
       ground can bring mu below 1
     - medium
     - the datasheet and README state it; circuit unchanged
     - none (documents)
     - no run
     - closed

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

- C_X <= 100 fF: 121.8 fF on the schematic (M2's drain and R_L, op, tt), plus 93 fF of drawn
  wiring, most of it inside M2's RF cells. Earlier attempts (M2 at 100 um, M3 at 72 and 60 um)
  traded reach and NF against it (git history of the design notes); the band top is held by L_x,
  Lf and L_L instead.
- C(OD) <= 150 fF: the DAC alone reads 152 fF at code 15 at ss_cold (op, schematic), and the drawn
  core adds 162 fF of wiring on OD; the output pi (Lo) carries it to 50 ohm.
- Bias current: 729 uA with IREF at tt (the budget's 0.5 mA, 0.6 mA with the 1/18 replica): the
  DAC's reference runs at 200 uA for the wake (Z4).

Parts of this revision
----------------------

- **RF pad block** (``circuits/rfpad.spice``, ``layout/rfpad.py``, ``signoff/rfpad.toml``): the kit's
  bond pad and 2 kV diode pair at each RF pin, drawn, DRC 0 errors, LVS match by the kit's KLayout
  deck, its own extracted netlist (``layout/padform.py``: Magic's capacitance and the kit's diode
  instances); project row c_pad <= 150 fF at 6 GHz: 115.2 / 119.0 / 111.7 fF at tt / ss_hot /
  ff_cold (CI). In the top level at RFIN and RFOUT in place of the 50 fF estimates; the ladder
  re-centred on it (``ladder_synth.py --pad``): S11 -10.03 dB worst (ss_hot), S22 -10.39 dB worst
  (ss_drop), S21 5.64 dB least (ss_drop) (CI). One port PAD for pin and core side: signoff's lvs
  refuses two ports on one net and takes no schematic form of the kit's metal resistor (design
  notes 43).
- **LEF** (``make lef``, ``layout/lef.py``): core.lef 264.11 x 386.43 um, 19 pins; rfpad.lef
  85.80 x 78.10 um, 3 pins; signoff's lef check passes on both (core.toml, rfpad.toml, CI).
- **Wake bench** (``benches/wake.sp``, ``brivane/wakebench.py``) and rows standby_tt, standby,
  wake, sleep: Z2 to Z4 above. Its planted fault ``tests/faults/standby_iref_switch.patch`` (XSI's
  gate on VDD) fails standby_tt (faults, CI).
- **Switch costs in operation**: on the extracted core with the old ladder, S11 -10.269 / -10.027 dB
  and NF 4.112 / 5.405 dB at tt / ss_hot with the switches, against -10.27 / -10.02 dB and 4.10 /
  5.38 dB before them (rf, scratch copy of the ladder with its 101 pF decap).
- **Footprint** (``make footprint``, ``doc/footprint.md``): 436 293 um2 of parts (the core, two pad
  blocks, the ladder's cmim, eight inductors as the kit's inductor2 PCell with a 30 um keep-out,
  72 % of it), no floorplan.
- **Largest input in standby** (``benches/standby_in.sp``): 3.8 dBm available at RFIN keeps M1's
  gate-source swing within 1.32 V (tt, ss_hot, ff_cold; datasheet).
