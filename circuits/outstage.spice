* outstage: output stage of Brivane. C_c1 couples X to M3's gate GM; M3 is a common-source stage
* whose drain OD is fed by the trim DAC (5 mA at mid-code); Rf from OD to GM sets the gate's DC at
* M3's VGS (Rf carries no DC) and the output impedance; C_c2 couples OD to RFOUT (50 ohm).
* Figures (schematic, rf bench, tt, whole amplifier, code 8): voltage gain X -> RFOUT about 1.0
* across the band; the stage loads X with about 4 mS and 85 fF (injection at X, tt).
* Series peaking in Rf's branch (the recorded fix, design review R5): without Lf the first cut
* gave S21(10.6) - S21(6) = -6.3 dB (C_X 250 fF: M3's Cgs plus the Miller load of Rf). Lf lifts the
* feedback impedance at the band top, so Rf's Miller load on X shrinks there.
* Sizes below come from a sweep of L_L, R_L, Rf, Lf, M2 and M3 on the whole amplifier at tt
* (design-notes: band tilt), scored on S21(6 GHz) near 11 dB at code 8, band flatness and NF.
* Ports: X (load node), OD (M3's drain, DAC output), RFOUT, VSS.
.subckt outstage Y OD RFOUT VSS
* C_c1 = 2.0 pF (36.51 um square, 1.5 fF/um2): 26 ohm at 3.1 GHz against the gate node's
* ~150 ohm level; costs < 0.2 dB at the band bottom. Top plate (PLUS) on X.
XCc1 Y GM cap_cmim w=36.51u l=36.51u
* M3: 72 um / 0.13 um as m=12 RF copies of 6 um (ng=3), rfmode=1: RGO 40/12 = 3.3 ohm.
* Small for least C on X (96 um cost 0.5 dB more band tilt); W sets VGS = V(OD), about 0.75 V at
* tt and 5 mA, which is what the DAC's compliance must leave room for (see trim_dac; op bench).
* S21 follows gm3, the trim's handle.
XM3  OD GM VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=14 rfmode=1
* Rf about 190 ohm (rsil 1 um wide, 26.6 um, no DC): Zout = (Z_f + Z_X)/(1 + gm3*Z_X) near 50 ohm
* at mid-band; with Lf it sets the stage's input load on X (about 4 mS at tt).
XRf  OD GM VSS rsil w=1u l=40u b=0
* Lf = 6.2 nH series peaking (ind_q8, modelled: not drawn in the core, as the other inductors;
* it is inside this block's netlist until the core's layout gives it ports of its own).
* C_c2 = 4.0 pF (51.64 um square): 13 ohm at 3.1 GHz in series with the 50 ohm load.
* Top plate (PLUS) on OD, the bottom plate (MINUS) faces RFOUT's pad.
XCc2 OD RFOUT cap_cmim w=51.64u l=51.64u
* Wiring estimates, removed when drawn: gate bus of 12 RF cells (~50 um M3, 0.1 fF/um): 5 fF;
* OD strap from M3 to the DAC array and C_c2 (~100 um M5): 10 fF.
CwG  GM VSS 5f
CwOD OD VSS 10f
.ends outstage
