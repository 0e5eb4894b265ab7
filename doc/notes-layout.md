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

## Second pass
All figures extracted (Magic, C only) at the commits named, unless marked schematic.

### Order of work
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

### Wiring C per net (Magic's Cw at the net)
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

### Figures (commit after "the DAC units' drain bus ...")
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

### Design failures
- LU.a in the PMOS row: XMP5's and XMPR's 40 um fingers left P+ more than 20 um from the row's
  ties (1 um taps at the row's foot): the ties are stacked three high (1, 19.5, 38 um).
- TM1.b between C_c2's top-plate strip and C_c1's plate stacked above it (1.6 um): 2.0 um.

### Open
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
