* outstage: output stage of Brivane. C_c1 couples Y (the far end of L_x from X) to M3's gate GM;
* M3 is a common-source stage whose drain OD is fed by the trim DAC; Rf from OD to GM sets the
* gate's DC at M3's VGS (Rf carries no DC) and the output impedance; C_c2 couples OD to RFOUT.
* No Lf: the revision drops the series peaking inductor in Rf's branch (it would need two more core
* ports, F and GM). Its effect, measured on this design (rf bench sequence, sweep, five corners,
* doc/notes-front.md): Lf 4 nH with Rf 190 ohm, L_x 3 nH, L_L 2.6 nH gives tilt -1.5 dB at tt and
* a band minimum >= 5.54 dB at every corner (ss_drop least), against -4.1 dB and 4.08 dB without
* it (rf bench, tt and ss_drop); with the previous ladder (Ls 0.45 nH, M3 72 um), >= 5.97 dB.
* Figures (schematic, scratch AC drive of this block at Y with the DAC at code 8 and RFOUT on
* 50 ohm, tt): input 6.6 mS (about 150 ohm) and C_Y = 134 / 129 fF at 6.85 / 10.6 GHz, over the
* 100 fF target (M3's Cgs and its Miller Cgd). The gain from GM to RFOUT is about 0.8 to 0.9
* (AC probe, tt, code 8): the stage is a transimpedance for the first stage's current.
* Sizes below come from sweeps of the rf bench sequence at tt, ss_hot and ss_drop with the code
* held (doc/notes-front.md), scored on the band minimum at the hot corners, the band-mean NF, and
* the slow part's reach (ss_hot process at 1.2 V, 27 C: >= 10.5 dB at code 15).
* Ports: Y (from L_x), OD (M3's drain, DAC output), RFOUT, VSS.
.subckt outstage Y OD RFOUT VSS
* C_c1 = 2.0 pF (36.51 um square, 1.5 fF/um2): 26 ohm at 3.1 GHz against the gate node's
* ~150 ohm level; 1.5 pF and 2.5 pF moved the band minimum by under 0.05 dB (sweep). Top plate
* (PLUS) on Y.
XCc1 Y GM cap_cmim w=36.51u l=36.51u
* M3: 84 um / 0.13 um as m=14 RF copies of 6 um (ng=3), rfmode=1: RGO 40/14 = 2.9 ohm.
* 84 um rather than 72 um for the slow part's reach: 10.59 dB at code 15 against 10.24 dB (ss_hot
* process at 1.2 V, 27 C, trim table, sweep with the Ls 0.45 nH ladder; 10.35 dB now, rf bench
* ss_hot), at 0.1 dB of band minimum; 96-120 um add C_Y and tilt (sweeps). W sets VGS = V(OD): 0.72 V at ss_drop and 0.76 V at ss_cold at code 8, 21 mV below
* the 72 um device, which the DAC's compliance gains (scratch op). gm3 33 mS at tt, code 8.
* S21 follows gm3, the trim's handle.
XM3  OD GM VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=14 rfmode=1
* Rf about 286 ohm (rsil 1 um wide, 40 um, no DC), up from 190 ohm: the gain ahead of the DAC
* that the slow part's reach needs (190 ohm: 7.6 dB at code 15, ss_hot process at 1.2 V, 27 C) and
* less of Rf's own noise (28 % of F - 1 at ss_hot with 190 ohm, noise bench). Its rsil tempco
* (+24 % at 105 C) holds the gain at the hot corners: a rppd Rf (flat in temperature) lost 2 dB at
* 6 GHz from 27 C to 105 C (sweep). S22 -7.5 to -10 dB in band (rf bench).
XRf  OD GM VSS rsil w=1u l=40u b=0
* C_c2 = 4.0 pF (51.64 um square): 13 ohm at 3.1 GHz in series with the 50 ohm load.
* Top plate (PLUS) on OD, the bottom plate (MINUS) faces RFOUT's pad.
XCc2 OD RFOUT cap_cmim w=51.64u l=51.64u
* Wiring estimates, removed when drawn: gate bus of 14 RF cells (~50 um M3, 0.1 fF/um): 5 fF;
* OD strap from M3 to the DAC array and C_c2 (~100 um M5): 10 fF.
CwG  GM VSS 5f
CwOD OD VSS 10f
.ends outstage
