* bias: Brivane bias block (revision). IREF (50 uA, sunk from the bench reference at VDD) sets
* every current through one NMOS diode and 1:1 sinks. It gives
*   VB1  M1's gate bias (through the ladder's L2 arm, no DC current; its >= 100 pF decap is in the
*        ladder) from a replica of the M1/M2 stack at 1/18 (one RF cell of M1), I(M1) = 18 x 350 uA;
*   VCAS M2's gate, a defined drop of 25 uA x R_C below VDD (7 to 11 mV over the corners), decoupled;
*   VBP  the trim DAC's PMOS reference (one DAC unit at 50 uA).
* The replica's cascode M2R has its drain on XR, a level shift of 50 uA x R_SH (0.16 V) above VB1,
* so that M2R is saturated like M2 and its drain sits near X's level (X - XR = +198 / +78 / -11 /
* +39 / +322 mV at tt / ss_hot / ss_drop / ss_cold / ff_cold), against 0.37 V below X with the
* first cut's drain on VB1 (M2R then in triode: -31 mV at tt, -145 mV at ff_cold). mirror_ratio
* I(M1) / (18 I(replica)) = 1.009 / 1.009 / 1.016 / 0.998 / 1.008 (op bench, schematic), within 3 %.
* I(M1) = 6.43 / 5.91 / 5.90 / 5.38 / 7.07 mA (op bench): the spread is the PMOS feed's and the
* NMOS sinks' channel-length modulation with VDD and temperature (IREF is ideal).
* Ports: IREF, VB1, VCAS, VBP, SR (the replica's source, to XRSR at the top level), VDD, VSS.
* Currents (tt, 1.2 V): IREF 50 + VBPI reference 50 + VBP reference 50 + replica feed 404 (354 in
* the replica, 50 in the level shift) + VCAS drop 25 = 579 uA (budget 0.6 mA with the 1/18 replica;
* the replica branch >= 0.25 mA: 0.30 mA at ss_cold, the least).
.subckt bias IREF VB1 VCAS VBP VBPI SR VDD VSS
* IREF into an NMOS diode and 1:1 sinks, each 2 fingers of 5 um, l = 1 um (output resistance and
* matching; Vov about 0.15 V, so each sink stays saturated from about 0.2 V up).
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2        $ IREF diode, 50 uA
XMN1 VBPI IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2        $ 1:1 sink for the replica feed's PMOS reference
XMN2 VBP  IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2        $ 1:1 sink for the DAC's PMOS reference
XMN3 VB1  IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2        $ 1:1 sink of the level shift XR -> VB1
XMN4 VCAS IREF VSS VSS sg13_lv_nmos w=5u l=1u ng=1        $ one finger, 25 uA: the VCAS drop's current
* PMOS reference of the replica feed: 50 uA per 40 um / 1 um unit. Wide for the lowest Vsdsat
* (0.16 to 0.22 V over the corners, op bench: the model's floor at this current density), so the
* feed stays saturated with XR 0.27 V below VDD at 1.08 V; l = 1 um for output resistance (the feed
* sits at Vsd 0.27 to 0.55 V against the reference's 0.7 V: l = 0.5 um put I(M1) 6 % higher at tt).
XMPR VBPI VBPI VDD VDD sg13_lv_pmos w=40u l=1u ng=1        $ replica-feed reference unit, 50 uA
* Replica feed: 8 units as fingers of one device (fingers equal to the reference's: the model's
* current per um moves with the finger width) = 400 uA into XR: 350 uA through the replica,
* 50 uA through the level shift into XMN3.
XMP5 XR VBPI VDD VDD   sg13_lv_pmos w=320u l=1u ng=8       $ 8 x 50 uA
* Level shift: rppd (260 ohm/sq, +170 ppm/K, so the shift holds over temperature) of 3.1 kOhm at
* 50 uA = 0.16 V from XR down to VB1 (0.17 V at 105 C, wcs): the most that leaves the feed
* saturated at ss_drop and ss_cold; at ff_cold (1.32 V) M2R then sits a few tens of mV into
* triode (-44 mV, op bench), which leaves the mirror ratio at 1.008 there. The feed keeps
* 57 / 62 mV above Vsdsat at ss_drop / ss_cold (op bench). It closes the replica's loop (XR high
* -> VB1 high -> more current in M1R) through VB1's decap: an integrator at gm(M1R)/C(VB1), the pole at XR (R_SH with
* XR's capacitance) about 30x higher by hand estimate; the tran bench at tt shows start-up in
* 345 ns and ring_db -122 dB (schematic).
XRSH XR VB1 VSS rppd w=1u l=11u b=0                        $ 3.1 kOhm level shift (0.16 V at 50 uA)
* Replica of the M1/M2 stack at 1/18: one RF cell of M1 (18 um, 10 fingers of 1.8 um, as each of
* M1's 18 cells) and M2 / 18 (140 um / 18 = 7.8 um: 8 um in 4 fingers of 2 um, +2.9 % current
* density). M2R's gate on VCAS like M2, so M1R sees M1's own Vds (VCAS - Vgs2).
XM2R XR VCAS DR VSS    sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1   $ M2 / 18
XM1R DR  VB1  SR VSS   sg13_lv_nmos w=18u l=0.13u ng=10 rfmode=1 $ M1 / 18 (one RF cell)
* VCAS: 25 uA from XMN4 through R_C from VDD, a defined drop of 8.3 mV at tt and 11.1 mV at
* ss_drop (rsil x1.41; op bench). VCAS sits that close to VDD on purpose: at ss_drop M1 needs VCAS
* within about 23 mV of VDD to keep Vds - Vdsat >= 50 mV at the trough of a -20 dBm 6 GHz tone,
* and M2 keeps >= 50 mV there with VCAS up to VDD (a VCAS sweep of the swing fixture, first-cut
* replica: M1 70 / 53 / 36 mV and M2 68 / 86 / 104 mV at drops of 0 / 20 / 40 mV). Now (swing
* bench, schematic, mid-code): M1 64 / 75 mV and M2 95 / 244 mV at ss_drop / ss_cold. A PMOS
* feed cannot set VCAS here: it would sit in triode (the first cut's 44 mV drop at 1.2 V).
XRC  VDD VCAS VSS rsil w=1u l=38u b=0                       $ R_C 280 ohm at tt: the VCAS drop
* PMOS reference of the trim DAC: one DAC unit (see trim_dac) at 50 uA.
XMPD VBP VBP VDD VDD   sg13_lv_pmos w=1.5u l=0.15u ng=1    $ DAC reference unit
* Decoupling (cmim 1.5 fF/um2): VCAS and VBP >= 2 pF each.
XCCAS VCAS VSS cap_cmim w=40u l=40u   $ 2.4 pF: AC ground for M2's gate (R_C x 2.4 pF: 240 MHz)
XCBP  VBP VDD cap_cmim w=40u l=40u    $ 2.4 pF to VDD: VBP follows VDD for the DAC's PMOS
XCBPI VBPI VDD cap_cmim w=28u l=28u   $ 1.2 pF to VDD: filters the reference's noise into the replica
.ends bias
