# Brivane

Brivane is a 3.1 to 10.6 GHz low-noise amplifier hard macro for the receive path of an impulse-radio
UWB radar sensor on IHP SG13G2 (1.08 to 1.32 V, -40 to 105 C). An inductively degenerated cascode
sits inside a doubly terminated three-section band-pass Chebyshev input ladder ("An Ultrawideband
CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless Receivers", Bevilacqua and Niknejad, sections III
and IV), followed by a shunt-peaked rsil load, an inter-stage series inductor L_x ("A CMOS Broadband
Low-Noise Amplifier with Flat Gain Response for Ultra-Wideband Applications", Wang and Yen,
section II), a resistive-feedback common-source output stage into 50 ohm with series peaking Lf in
its feedback and a series inductor Lo to the output pin, a cascode bias mirror from a 50 uA
reference and a 4-bit PMOS trim DAC on pins D3..D0, with a standby pin EN (1 = on) that wakes the
macro within 60 ns for duty-cycled radar. Both RF pins are drawn pad blocks: the kit's bond pad and its
2 kV ESD diode pair. A Python production trim sets S21 at 6 GHz to 10 dB at 1.2 V, 27 C; the code is
then held.

```
      rfpad (pad, ESD)  ladder (3-section band-pass Chebyshev, T form, the pad block included)
 RFIN o--+--[L1]--[C1]--+--[Lg]--+------- G ---------+
         |              |                            |       core (drawn: layout/core.py)
        ===       [L2] || [C2]                      M1  18 RF cells, inductively degenerated
                        |                            |   S o--[Ls]--VSS
               VB1 o----+ (8.45 pF decap)           M2  cascode, gate VCAS (VDD - 10 mV)
                                                     |
                             X (cascode drain) --[R_L rsil]-- P --[L_L]-- VDD
                                                     |
                                                  [L_x]
                                                     |
                                                     Y --C_c1-- GM --M3 (CS)-- OD --C_c2--[Lo]-- RFOUT o
                                                                 |             |
                                                 F o--[Lf]--o GM   OD --C_f--Rf-- F
                                                     R_B (OD-GM) and a PMOS source into GM set OD
  IREF o--> bias (cascode mirror, replica at 1/18) --> VB1, VCAS, VBP, VBPI
  EN   o--> bias's EN buffer and switches: standby (every bias branch, the cascode and the DAC off)
  D3..D0 o--> trim_dac (4-bit binary PMOS) -----------> OD (M3's drain)
```

Blocks, one hand-written SPICE subcircuit each, in `circuits/`: `ind_q8` (Q = 8 lumped inductor
model), `ladder`, `lna_in`, `load`, `outstage`, `trim_dac`, `bias`, `core` (the drawn block, which
includes its blocks' files, and the supply decap) and the top level `brivane` (ladder, the inductors
Ls, L_L, L_x, Lf and Lo outside the core, the replica's source resistor and the RF pad blocks), and
`rfpad` (the kit's bond pad and ESD pair, drawn by `layout/rfpad.py`, `doc/rfpad-layout.png`). The core is drawn by `layout/core.py` from the
kit's PCells (`doc/core-layout.png`), every DC path sized from the kit's current densities
(`layout/density.py`: each DC net's largest current at the corners, the kit's limits per layer, via
and contact; the script refuses a narrower path); `layout/cellform.py` writes its extracted netlist
in the kit's cell form. Benches in `benches/` (plain ngspice decks: tran, op, swing,
igate, wake, standby_in) and `brivane/` (Python: the production trim `trim.py`, measurements `measure.py`, the
libngspice session, the rf, p1db, noise, s2p, model, records and wake command benches, the model's
fitting `modelfit.py`, the Touchstone writer
`touchstone.py`, the datasheet's plots `plots.py`, and the ladder synthesis `ladder_synth.py`).
The behavioural model is `model/brivane.va` (Verilog-A, compiled by OpenVAF); the datasheet is
`doc/datasheet.md`.
The typical corner in detail: `doc/typical.md`; design failures, attempts and open budgets:
`doc/design-notes.md`; the review table (every finding, its run and figure, and the crossings):
`doc/design_review.rst`.

## Results

From the CI run of 2026-12-25 on commit e6703f2 (`.ci/run` in a fresh clone with an empty HOME:
`make check`, whose `make widespace` and `signoff run` on each configuration made every figure
here), the first on the drawn core with its RF rows' Metal3 bars 0.24 um apart (M3.e; each bar 5 nm
narrower, 5.3 fF less extracted capacitance in all). `doc/typical.md` names the CI run of 334803c,
on the core as it was before; the review table (`doc/design_review.rst`) quotes each finding's
figures from the CI run that closed it; the datasheet names this one. Every row runs on the drawn core's **extracted** netlist in the **kit's cell form** and
the drawn RF pad blocks' own extracted netlist, inside the schematic top level (ladder, lumped
inductors).

Which form, and why: Magic writes each finger of a drawn rfnmos cell as its own instance (ng=1,
rfmode=1), and the kit's RF model is per instance and per ng, so that split form carries 37 % more
gate capacitance on M1 than its 18 drawn cells. The kit models a drawn cell as one instance with its
ng. `make extract` therefore takes Magic's netlist (`signoff extract`, LVS against the schematic) and
`layout/cellform.py` merges each drawn RF cell's fingers back into one instance of the cell (w, ng,
rfmode=1, m for the cell count, junction areas per cell), keeping every capacitor and every other
device: `build/extracted/core_cells.spice`, which every configuration signs off on (its `extracted`
key; signoff matches it with the schematic too). The RF pad block (the kit's bond pad and ESD pair)
signs off the same way on `build/extracted/rfpad_cells.spice` (`layout/padform.py`: Magic's
capacitance with the kit's diode instances, which Magic does not extract). signoff's own table labels
these rows "on the schematic" because the top level is a schematic, while each run's netlist holds the
extracted core and pads. NF figures are with the **kit model's gate noise**. Worst over the five
corners unless a corner is named; the limits are the specification's (s22, standby, wake and sleep
are the project's own rows).

| row | limit | worst (corner) | typical | source | status |
|---|---|---|---|---|---|
| s11, S11 3.1-10.6 GHz after trim | <= -8 dB | -10.01 dB (ss_hot) | -10.12 dB | extracted | met |
| s21, S21 3.1-10.6 GHz after trim | >= 5 dB | 5.66 dB (ss_drop) | 8.34 dB | extracted | met |
| nf, band-mean NF | <= 6 dB | 5.40 dB (ss_hot) | 4.12 dB | extracted | met |
| p1db, input P1dB at 6 GHz, mid-code | >= -20 dBm | -17.87 dBm (ss_cold) | -16.96 dBm | extracted | met |
| mu, 0.1-30 GHz | > 1 | 1.0152 (ff_cold) | 1.022 | extracted | met |
| trim_yield, 30 samples of the slow part at 1.2 V, 27 C | >= 0.93 | 1.00 (30 of 30) | - | extracted | met |
| power at mid-code | <= 28 mW | - | 14.54 mW | extracted | met |
| function_tt, tone gain at mid-code | 8.5 to 12.5 dB | - | 11.06 dB | extracted | met |
| function, tone gain at mid-code | >= 5 dB | 8.97 dB (ss_hot) | 11.06 dB | extracted | met |
| startup | <= 1000 ns | 82.9 ns (ss_cold) | 62.4 ns | extracted | met |
| ring | <= -40 dB | -58.6 dB (ss_drop) | -63.5 dB | extracted | met |
| model_s21, model against the core, S21 at 6 GHz | <= 0.5 dB | 0.041 dB (ss_drop) | 0.017 dB | model vs extracted | met |
| s22 (project row), S22 3.1-10.6 GHz at the held code | <= -10 dB | -10.39 dB (ss_drop) | -11.72 dB | extracted | met |
| standby_tt (project row), supply current with EN low | <= 2 uA at tt | - | 0.17 uA | extracted | met |
| standby (project row), supply current with EN low | <= 20 uA | 0.56 uA (ss_hot) | 0.17 uA | extracted | met |
| wake (project row), EN rising to the 6 GHz gain within 1 dB | <= 100 ns | 58.4 ns (ss_cold) | 30.7 ns | extracted | met |
| sleep (project row), EN falling to the supply current under 20 uA | <= 100 ns | 30.7 ns (ss_drop) | 22.0 ns | extracted | met |
| nf_stretch (stretch) | <= 5 dB | 5.40 dB (ss_hot) | 4.12 dB | extracted | missed at ss_hot and ss_drop (gates nothing; pending) |
| s11_stretch (stretch) | <= -10 dB | -10.01 dB (ss_hot) | -10.12 dB | extracted | met |
| core: s11 on the drawn core (tt, ss_hot, ff_cold) | <= -8 dB | -10.01 dB (ss_hot) | -10.12 dB | extracted | met |
| rfpad: c_pad, the pin's capacitance at 6 GHz (tt, ss_hot, ff_cold) | <= 150 fF | 119.0 fF (ss_hot) | 115.2 fF | extracted | met |

**Standby (pin EN).** EN = 0 opens IREF's path and ties the pin to VDD, grounds the bias sinks'
gate line, cuts the PMOS sources' rail (the replica feed, its reference and the output stage's
source), grounds VCAS (the cascode off) and parks every bias line where it settles fastest at wake
(VB1 and VBPI at VSS, the DAC's reference at VDD: the DAC off at its gates, no switch in its path);
nothing is held on a decap, so an unbounded sleep and a power-up with EN low reach the same state.
The wake bench (`brivane/wakebench.py` on `benches/wake.sp`, the reference a PMOS mirror output)
trims, then at each corner starts from the DC state with EN low (at the held code and code 15) and
from a power-up with EN low (held code), with a -30 dBm 6 GHz tone throughout: wake 22.9 to
58.4 ns, sleep 16.9 to 30.7 ns, standby 0.08 to 0.56 uA over the five corners (CI). The switches
cost about 0.01 to 0.03 dB of NF and nothing of S11 (design notes); the bias draws 729 uA with IREF
(the DAC's reference at four units for the wake at code 15). The input ladder was re-centred on the
drawn pads with an 8.45 pF VB1 decap (101 pF before, which took 450 ns to charge).

The drawn core (`signoff run signoff/core.toml`, CI): DRC 0 errors (the kit's KLayout deck), no place
of the kit's wide-line spacing rules M1.e, M1.f, Mn.e and Mn.f on the core or the pad block (`make
widespace`, CI; that deck, as signoff's drc runs it, reports none of them), LVS
match (Magic and netgen, 19 ports; the cell-form netlist matched too), extraction capacitance only,
the LEF check (`make lef`: 264.11 x 386.43 um, 19 pins) passed; area 102 060 um2; every DC path sized
from the kit's current densities (`layout/density.py`); the layout fault is caught by lvs. The RF pad
block (`signoff run signoff/rfpad.toml`, CI): DRC 0, LVS match by the kit's KLayout deck (for its ESD
devices), LEF 85.80 x 78.10 um, 3 pins. The crossings beyond the five corners (`signoff/crossings.toml`,
CI, extracted) meet S11, S21, NF and mu, and with a bond wire of 1 nH and 0.3 ohm in the supply at tt
and ff_cold the ring row too: worst S21 5.77 dB at ff, 1.08 V, 105 C; ring -63.3 dB with the bond
wire. Also in the CI run: P1dB at the held code -19.75 dBm worst (ff_cold, code 4); held codes 4 to 6;
pulse fidelity 0.898 to 0.907 and group delay spread 106 to 137 ps over the band (the records bench's
pulse through the measured S21; the aim of 0.95 is missed). The planted DAC fault (MSB and LSB
swapped, schematic and layout alike) fails function_tt (5.73 dB at tt); the planted bias fault (the
replica feed at half its fingers) fails nf (7.00 dB at ss_hot); the planted standby fault (the IREF
switch's gate on VDD) fails standby_tt (275 uA at tt); each build redraws the core and writes its cell
form. Verdicts: SIGNOFF PASS on `brivane.toml`, `core.toml`, `crossings.toml` and `rfpad.toml`.
`signoff/pending` holds the stretch row nf_stretch (5.40 dB at ss_hot against 5 dB; it gates
nothing), with three recorded attempts on the cell form, best 5.11 dB at a cost in the s22 row
(`doc/design-notes.md`), and a row for each review finding not built yet, A1 to A7 and B1 to B5
(their work orders were deferred), saying what is missing.

The macro's footprint with the parts outside the core as the kit's PCells (`make footprint`,
`doc/footprint.md`): 436 293 um2 of parts, 72 % of it the eight inductors with a 30 um keep-out each
(their geometry from the current-sheet expression; no EM run). The largest input in standby: 3.8 dBm
available at RFIN (M1's gate-source swing within 1.32 V; `benches/standby_in.sp`, datasheet).

The behavioural model (`model/brivane.va`, OpenVAF) is fitted at each corner in the CI run from
block runs of the extracted core at the held code: S21 at 6 GHz within 0.012 to 0.041 dB of the
core (model bench, CI). The datasheet is `doc/datasheet.md`; the model's long records (IIP3, P1dB
across the band, a 100-pulse impulse train) are `doc/records.md` (`make records`).

That CI run (`/usr/bin/time -v bash .ci/run` in a fresh clone, empty HOME, 8 cores, no other load)
took 30 min 54 s wall and 107 min 31 s of CPU time (6 398 s user, 53 s system): brivane's spec
883 s (the wake bench, about 2 to 4 min a run and three runs a corner, sets it), its three faults
748 s (the standby fault reruns the wake bench at tt), core 42 s, crossings 120 s, rfpad 14 s. That
is over CI's 30 min aim on 8 cores, by the wake bench; on 2 cores the CPU time alone is about 54 min,
within the 120 min limit (not run on 2 cores). The run on 31f67dd took 31 min 14 s and 119 min 20 s
of CPU.

Open budgets with no row behind them (C_X, C(OD)) are in `doc/design_review.rst`; what the datasheet
lists as unmet or not built is in its last section.

## Commands

- `make` draws and extracts the core and the pad block and simulates the typical corner on them (the
  benches of the Makefile's `TT_BENCHES`: rf, p1db, tran, model and wake), each bench's output in `build/tt/BENCH.log`
  and its run in `build/tt/BENCH/`, then prints one table from signoff's own verdicts of those runs
  (`brivane/summary.py`): row, limit, figure, unit, source, met or not, then the held code, the
  supply power and any standby or wake figures. It fails, with no table, when a bench fails or a
  run's table is missing or garbled. It first installs `requirements.txt` with pip and names any
  missing tool (`make setup`). In a fresh clone with an empty HOME on one core (`taskset -c 0 make`,
  commit 11db0db, the same circuits as the CI run above) it took 16 min 49 s wall (the wake bench
  about 11 min of it): all 16 rows met, held code 5, 14.54 mW, standby 0.17 uA, wake 30.7 ns, sleep
  22.0 ns.
- `make lef` writes the drawn core's LEF abstract `build/lef/core.lef` (`layout/lef.py`, KLayout's
  Python; never committed): MACRO core, CLASS BLOCK, SIZE 264.11 BY 386.43, each port of
  `circuits/core.spice` as a PIN on the piece of metal that carries its label, with DIRECTION and
  USE from `layout/core.pins`, and the rest of Metal1 to TopMetal2 as OBS. Any drawn cell gets one
  by the same rule: `make build/lef/CELL.lef` from `build/gds/CELL.gds`, `circuits/CELL.spice` and
  `layout/CELL.pins` where there is one; `make lef` writes `build/lef/rfpad.lef` (85.80 BY 78.10, PAD,
  VDD, VSS) too. `make check` builds them before `signoff run`, whose lef check on `signoff/core.toml`
  and `signoff/rfpad.toml` judges them.
- `make check` is what CI runs: the unit tests (`make test`, pytest), `make widespace`, `make
  extract` (the core and the pad block), `make model`, `make lef`, then `signoff run` on `signoff/brivane.toml`,
  `signoff/core.toml`, `signoff/crossings.toml` and `signoff/rfpad.toml`.
- `make footprint` draws each lumped inductor as the kit's inductor2 PCell (`layout/inductors.py`;
  geometry from the current-sheet expression of Mohan, Hershenson, Boyd and Lee, IEEE JSSC 1999,
  equation (2), in `layout/spiral.py`, with the DC resistance within the Q = 8 model's Rs), the
  ladder's cmim, the pad blocks (85.8 x 78.1 um each while `build/gds/rfpad.gds` is not drawn) and
  the core, and prints each part's footprint (inductors with their 30 um keep-out ring) and the sum:
  431 001 um2 now, 72 % of it inductors. It writes `build/gds/inductors.gds` and the generated
  table `doc/footprint.md`.
- `make widespace` draws the core and the pad block and checks the kit's wide-line spacing rules on
  both (`layout/widespace.py`, KLayout's Python): a line wider than 0.3 um on Metal1 or 0.39 um on
  Metal2 to Metal5 needs 0.22 / 0.24 um beside it over a parallel run of more than 1 um (M1.e, Mn.e),
  and one wider than 10 um 0.6 um over more than 10 um (M1.f, Mn.f). It prints each rule's places
  and fails on any. The kit's deck checks these rules as a separation between a metal and its own
  wide part, which with KLayout's default shielding finds no pair where the wide line is the metal's
  own (two Metal3 bars 0.835 um wide and 0.23 um apart give it none), so signoff's drc does not show
  them; this check measures every pair, unshielded.
- `make layout` draws the core into `build/gds/core.gds` (never committed); `make layout-png`
  plots it into `doc/core-layout.png`; `python3 layout/core.py --densities` (with KLayout's Python)
  prints every DC path with its width or cut count and current.
- `make extract` draws the core, writes Magic's netlist after LVS (`signoff extract -D cellform=
  --to build/extracted/magic`), merges it into the kit's cell form (`layout/cellform.py` ->
  `build/extracted/core_cells.spice`) and matches that with the schematic (`signoff extract`).
- `make layout-rfpad` draws the RF pad block (`layout/rfpad.py`: the kit's bondpad and 2 kV ESD
  diode pair, `circuits/rfpad.spice`) into `build/gds/rfpad.gds`; `make extract-rfpad` writes its
  sign-off netlist (Magic's wiring capacitance with the kit's diode instances, `layout/padform.py` ->
  `build/extracted/rfpad_cells.spice`), which `signoff run signoff/rfpad.toml` judges (DRC, LVS by the
  kit's KLayout deck, the pin's capacitance at 6 GHz, `benches/padcap.sp`). The top level uses it at
  RFIN and RFOUT; `make layout-rfpad-png` plots it into `doc/rfpad-layout.png`.
- `signoff sim signoff/brivane.toml wake --corner C` runs the wake bench (`brivane/wakebench.py`
  on `benches/wake.sp`): the production trim on the wake fixture's S21 at 6 GHz with EN held high,
  then at the corner starts A (from the DC point with EN low) and B (a 100 ns power-up ramp with EN
  low) at the held code and code 15; it prints i_standby_ua, wake_ns, sleep_ns, held_code and each
  run's figures. A run takes about 1 to 1.5 min on the extracted core at tt.
- `make review` runs the design-review benches (op, swing, igate, noise) at every corner on the
  schematic, into `build/review/`.
- `make crossings` runs the crossings configuration alone.
- `make model` compiles the behavioural model `model/brivane.va` with OpenVAF into
  `build/model/brivane.osdi` (the model bench and `make records` need it; `make check` builds it).
- `make s2p` runs the s2p bench (`brivane/s2pbench.py`) at the five corners, one after another, on
  the extracted core in the schematic top level: trim at 1.2 V, 27 C, then at the corner the
  S-parameters 0.1 to 30 GHz, NF, group delay and compression at 6 GHz at the held code. It copies
  `brivane_<corner>.s2p` (Touchstone v1, `# Hz S RI R 50`, reference planes at the RFIN and RFOUT
  pins, referred to VSS, the drawn pad blocks inside) and `brivane_<corner>.json` (NF(f), the trim table, the compression sweep, the group delay)
  into `build/s2p/` (never committed).
- `make plots` draws the datasheet's plots from `build/s2p/` into `doc/` (`brivane/plots.py`:
  `s11.png`, `s21.png`, `s22.png`, `nf.png`, `trim.png`, `compression.png`, `group-delay.png`) and
  runs `make layout-png`. The PNGs are generated files, committed; it fails if `build/s2p/` is
  missing or a file is garbled.

- `make records` (outside CI) runs the long records with the behavioural model at the five corners,
  two at a time: IIP3 at 3.5, 6 and 10 GHz, input P1dB across the band, an impulse-radio train of
  100 pulses (fidelity factor, delay) and the group delay, each beside one point of the extracted core
  at the same corner and held code (`brivane/records.py`); it writes `doc/records.md`.
- `python3 -m brivane.ladder_synth --ls 0.55 --core build/extracted/core_cells.spice --no-ripple
  --s11-max -10 --droop-weight 1.0 tt ss_hot ss_drop ss_cold ff_cold` re-centres the input ladder
  on the extracted core in cell form (after `make extract`), and prints per corner the predicted
  S11, NF, gain droop and the gate's Bode-Fano bound.

`.ci/run` installs what these use and runs `make check`, then prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command (on the machine's PATH; `signoff help`), which runs the
benches at the corners and mismatch samples of `signoff/brivane.limits.toml` and
`signoff/core.limits.toml` (unchanged copies of the locked limits), checks the drawn core's DRC,
LVS and extraction, plants the faults, and judges every row. Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list; it is not a sign-off. The project writes no check of its own for what `signoff` judges, but for
the kit's wide-line spacing rules, which its drc runs in the kit's deck but does not report (`make
widespace`, in `make check`).

Also needed: ngspice 45 (with libngspice), OpenVAF, KLayout (with its Python module), Magic and Netgen, the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, pytest and matplotlib.
