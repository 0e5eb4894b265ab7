# Brivane datasheet

3.1 to 10.6 GHz low-noise amplifier hard macro for the receive path of an impulse-radio UWB radar
sensor, IHP SG13G2 (sg13_lv MOS, rsil, cap_cmim), 1.08 to 1.32 V, -40 to 105 C.

An inductively degenerated cascode sits inside a doubly terminated three-section band-pass
Chebyshev input ladder ("An Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless
Receivers", Bevilacqua and Niknejad, sections III and IV), followed by a shunt-peaked rsil load, an
inter-stage series inductor L_x ("A CMOS Broadband Low-Noise Amplifier with Flat Gain Response for
Ultra-Wideband Applications", Wang and Yen, section II), a resistive-feedback common-source output
stage into 50 ohm, a cascode bias mirror and a 4-bit PMOS trim DAC. A production trim sets S21 at
6 GHz to 10 dB; the code is then held over supply and temperature.

**Sources.** Every figure below names its source and its run:
- **extracted**: the drawn core's extracted netlist (Magic, capacitance only) inside the schematic
  top level (ladder, lumped inductors of Q 8, pads estimated at 50 fF each side). signoff's own
  table calls these rows "on the schematic" because the top level is a schematic; each run's
  netlist holds the extracted core.
- **schematic**: the hand-written SPICE of every block (used only where a bench probes devices by
  name: the operating point).
- **model**: the Verilog-A model `model/brivane.va`, fitted at each corner from block runs of the
  extracted core at the held code.

Runs: **CI** = `.ci/run` in a fresh clone (`make check`: `signoff run` on `signoff/brivane.toml`,
`signoff/core.toml` and `signoff/crossings.toml`), of RUN_CI; **s2p** = `make s2p` (the s2p bench
at the five corners, extracted; Touchstone files into `build/s2p/`) and `make plots`, of
RUN_S2P; **records** = `make records` (the model's long records with one extracted-core point
each, `doc/records.md`), of RUN_RECORDS.

NF figures are with the **kit model's gate noise**: the kit's PSP model carries induced gate noise
(delta 2.55 to 2.64 against the intrinsic Cgs at the five corners, igate bench, `make review`), so
no noise model is added beside the input device.

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | in | RF input, 50 ohm, DC-free (the ladder's series capacitor); includes the pad |
| RFOUT | out | RF output into 50 ohm, AC-coupled (4 pF cmim); includes the pad |
| IREF | in | bias reference: sinks 50 uA from a reference current source at VDD (an NMOS diode) |
| D3, D2, D1, D0 | in | trim code, CMOS levels 0 / VDD (D3 the MSB); static, each loads its pin with a few fF |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground and substrate tap |

The core (drawn) holds the input and cascode devices, the load resistor, the output stage, the
bias mirror and the DAC. The input ladder, its VB1 decap, the inductors Ls 0.55 nH, L_L 4 nH,
L_x 3.5 nH and Lf 2.5 nH, and the replica's source resistor stay at the top level, outside the drawn
core (`circuits/brivane.spice`): the kit has no inductor model, and these are lumped models with a
Q of 8 (`circuits/ind_q8.spice`).

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 105 C |
| IREF | | 50 uA (ideal source in every bench) | |
| source and load impedance | | 50 ohm | |

Corners (the specification's): tt (1.2 V, 27 C); ss_hot (1.08 V, 105 C, rsil bcs, MIM wcs);
ss_drop (1.08 V, 105 C, rsil wcs, MIM wcs); ss_cold (1.08 V, -40 C); ff_cold (1.32 V, -40 C,
rsil wcs, MIM bcs). Mismatch: 30 fixed-seed samples of the slow part at 1.2 V, 27 C, each trimmed.

## Results per corner

RESULTS_TABLE

## Trim

The production trim (`brivane/trim.py`) reads S21 at 6 GHz at 1.2 V and 27 C: both end codes first
(which gives the direction of the gain law), then a binary search of the 4-bit code, holding the
code whose reading is nearest 10 dB (at most 6 readings). It stops with an error on a missing or
non-numeric reading, on a flat table and on readings that are not monotonic in code order. The
code is then held across supply and temperature. The DAC adds 1.0 + 0.5 x code mA to the output
stage (code 8: 5.0 mA).

TRIM_TABLE

![trim table](trim.png)

## Band curves

S11, S21 and S22 at the held code, the corner's supply and temperature (s2p, extracted):

![S11](s11.png)
![S21](s21.png)
![S22](s22.png)
![NF](nf.png)
![group delay](group-delay.png)
![compression](compression.png)

Touchstone files of the extracted core at each corner and its held code: `make s2p` writes
`build/s2p/brivane_<corner>.s2p` (not committed), with a JSON file of NF, trim table, group delay
and compression beside each.

## Linearity, group delay and pulse fidelity

RECORDS

## The behavioural model

`model/brivane.va` (compiled by OpenVAF: `make model`) holds, as its equations read: the input
port as a series resonator matched between the band edges fl and fh where the core's S11 rises
through -10 dB; the gain a0 with four second-order sections (the poles and zeros of the ladder's
edges, the first stage, the shunt-peaked load and L_x, fitted together to the core's S21 from 1 to
18 GHz); an input noise e_n^2 = en_white + en_f2 (f / 6 GHz)^2 fitted to the core's noise figure
across the band; tanh compression fitted to the core's input P1dB at 6 GHz; the output as a
Thevenin source behind Re Z22; and the supply current. It is unilateral (S12 = 0) and its S22 is
real: use the Touchstone files for the output match and the reverse isolation. The model bench
(`brivane/modelbench.py`, row model_s21) fits it at each corner in the CI run and writes its card
(`brivane_fit.mod` in the run's folder).

MODEL_TABLE

## Area and power

Drawn core: 281.5 x 304.4 um, 85 695 um2 (`make layout`, DRC 0 errors with the kit's KLayout deck,
LVS match with Magic and Netgen, CI). The ladder and the inductors add their own area outside the
core (lumped models here; not drawn).

![drawn core](core-layout.png)

POWER

## Unmet, open and not built

UNMET
