# Layout notes (drawn core)

All figures here are **extracted** (Magic, C only, `signoff/core.toml` or a probe configuration
under /tmp) unless marked schematic. Script: `layout/core.py` (`make layout`), plot:
`layout/plot.py` (`make layout-png`, `doc/core-layout.png`).

## What is drawn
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

## Order of work and extracted figures
1. M1 + M2 alone (probe cell lna_in, DRC clean, LVS match): figures in
   `/work/briefs/extracted-m1m2.md`: Cgg of M1 473 fF schematic -> 564 fF extracted (+19 %),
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

## Design failures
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

## Open
- s11 passes on the extracted core, but with 0.17 dB of margin at ss_hot (-8.17 dB).
- S21 least and the tilt miss badly on the extracted core (S21 -3.9 dB at 10.6 GHz, ss_hot;
  tilt -10 dB against -3.3 dB schematic at tt): rows of signoff/brivane.toml (s21, nf) once the
  core's layout key is set there.
- The band top on the extracted core: C on X and OD is over the block budgets (C_X <= 100 fF,
  C(OD) <= 150 fF with the devices); most of X's share is inside the kit's RF cells of M2 (the
  interleaved strips under the gate ring), so the re-centring has to come from the front end
  (M2's cell count, L_x, L_L) on the extracted netlist, as the architecture's "Extraction" says.
