* outstage: output stage of Brivane. C_c1 couples Y (the far end of L_x from X) to M3's gate GM;
* M3 is a common-source stage whose drain OD is fed by the trim DAC (5 mA at mid-code nominal); the
* RF shunt feedback runs from OD through C_f and Rf to the port F, through the series-peaking
* inductor Lf (an ind_q8 at the top level, outside the drawn core) and back in at the port GM;
* C_c2 couples OD to RFOUT (50 ohm).
* Lf (design review R5's recorded fix, kept after the revision): without it the output stage's
* input resistance (the Miller image of Rf, about 150 ohm) damps the X - L_x - Y section, and the
* band top fell: S21 band minimum 4.08 dB at ss_drop and tilt -4.1 dB at tt on the schematic
* (doc/design-notes.md); Lf lifts the feedback branch's impedance at the band top, so the stage's
* input resistance rises there and L_x's section peaks. Its two ports F and GM sit beside M3.
* DC level of OD (design review W2): R_B from OD to GM is the stage's DC feedback, and a small PMOS
* source (XMU, from the bias block's replica-feed reference VBPI) pushes I_U into GM, which flows
* out through R_B into OD, so
*   V(OD) = VGS3 - I_U x R_B    (about 32 uA x 4.5 kOhm = 0.14 V, at every corner)
* The DAC's PMOS then keep Vsd - Vsdsat >= 0 at the trough of OD's swing at -20 dBm at the slow
* corners (swing bench), where with the feedback's DC through Rf V(OD) = VGS3 (0.74 to 0.78 V at
* 1.08 V) left them 40 to 135 mV into triode; M3 keeps its own margin at ff_cold, where its VGS is
* least. C_f blocks the DC from Rf and Lf.
* Ports: Y (from L_x), OD (M3's drain, DAC output), RFOUT, F (Rf's far end, to Lf), GM (M3's gate,
* from Lf), VBPI (PMOS reference of the bias block), VDDF (its switched source rail: XMU is off in
* standby), VDD, VSS.
.subckt outstage Y OD RFOUT F GM VBPI VDDF VDD VSS
* C_c1 = 2.0 pF (36.51 um square, 1.5 fF/um2): 26 ohm at 3.1 GHz against the gate node's
* ~150 ohm level; 1.5 pF and 2.5 pF moved the band minimum by under 0.05 dB (schematic sweep).
* Top plate (PLUS) on Y.
XCc1 Y GM cap_cmim w=36.51u l=36.51u
* M3: 84 um / 0.13 um as m=14 RF copies of 6 um (ng=3), rfmode=1: RGO 40/14 = 2.9 ohm.
* 84 um rather than 72 um for the slow part's reach (ss_hot process at 1.2 V, 27 C: 10.59 dB at
* code 15 against 10.24 dB, schematic sweep); 96-120 um add C_Y and tilt. S21 follows gm3, the
* trim's handle.
XM3  OD GM VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=14 rfmode=1
* C_f = 2.4 pF (40 um square): 21 ohm at 3.1 GHz in series with Rf; blocks the DC of the RF
* feedback so that R_B sets OD's level. Top plate (PLUS) on OD, the bottom plate on FC.
XCf  OD FC cap_cmim w=40u l=40u
* Rf (rsil 1 um wide): the RF feedback with Lf.
XRf  FC F VSS rsil w=1u l=26.6u b=0
* R_B = 4.5 kOhm (rppd 260 ohm/sq, 0.5 um x 8.5 um, +170 ppm/K): the DC feedback, about 24 x Rf,
* so its noise current is a few % of Rf's and it barely loads the RF feedback.
XRB  OD GM VSS rppd w=0.5u l=8.5u b=0
* I_U about 32 uA (ss_drop): the replica-feed unit's width (40 um) at twice its length, so that the
* model's width dependence is the reference's (a 20 um / 1 um device read 64 uA and a 5 um one
* 20 uA against the 40 um reference's 47 uA at ss_drop, dev run); Vsdsat about 0.2 V, saturated
* with VDD - VGS3 >= 0.3 V at every corner; its gm (about 0.25 mS) adds under 10 % to Rf's noise
* current at GM.
XMU  GM VBPI VDDF VDD sg13_lv_pmos w=40u l=2u ng=1
* C_c2 = 4.0 pF (51.64 um square): 13 ohm at 3.1 GHz in series with the 50 ohm load.
* Top plate (PLUS) on OD, the bottom plate (MINUS) on the core's RFOUT port, which the top level's
* series inductor Lo takes to the RFOUT pin (circuits/brivane.spice).
XCc2 OD RFOUT cap_cmim w=51.64u l=51.64u
.ends outstage
