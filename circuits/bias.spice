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
* Standby (pin EN, 1 = on): EN = 0 opens IREF's path and ties the pin to VDD (a transistor reference
* then stops conducting), grounds the sinks' gate line NB, cuts the PMOS sources' rail VDDF (the
* replica feed, its reference and the output stage's XMU), and parks every bias line where it settles
* fastest at wake: VCAS, VBPI and VB1 at VSS, VBP at VDD (the DAC off at its gates). Every line is
* driven in standby, so the state after an unbounded sleep is the DC state and a power-up with EN low
* reaches the same one; nothing is held on a decap. DC branches and their off-switches:
* (drops at code 8 with an ideal 50 uA IREF, dev op on the schematic, tt / ss_hot / ss_drop / ss_cold /
* ff_cold):
*   IREF -> XMN0 (50 uA): XSI in series, 2.0 / 5.4 / 5.4 / 13.7 / 1.1 mV, which leaves the reference
*     602 mV of compliance at ss_cold (IREF at 0.48 V); XPI ties IREF to VDD;
*   XMN1..XMN4 sinks: gates on NB, grounded by XNB (no switch in their path);
*   VDDF (XMPR 50 + XMP5 400 + XMU 32 uA): XPF, 2.1 / 2.8 / 2.8 / 2.3 / 1.5 mV; the feed XMP5 keeps
*     237 / 82 / 51 / 58 / 386 mV above Vsdsat behind it, XMU 145 mV or more; the three sources share
*     VDDF, so the mirror ratios keep: I(M1) -0.13 / -0.21 / -0.23 / -0.25 / -0.09 % against the
*     circuit before the switches (dev op);
*   R_C (25 uA): XPC in series at VDD, 1.6 / 2.1 / 2.1 / 1.9 / 1.1 mV, so VCAS sits 9.9 / 10.6 / 13.2 /
*     9.2 / 9.1 mV below VDD (7 to 11 mV before); XNC grounds VCAS (M2 and M2R off);
*   the DAC (1 to 8.5 mA): no switch in its path; XPD pulls VBP to VDD, which turns off the fixed
*     source and every on bit through its gate switch;
*   the replica and M1 stack: off with VCAS at VSS; XNV grounds VB1 (M1's gate).
* Ports: IREF, VB1, VCAS, VBP, VBPI, VDDF (the switched PMOS source rail, also XMU's in outstage), SR
* (the replica's source, to XRSR at the top level), EN, VDD, VSS.
* Currents (tt, 1.2 V): IREF 50 + VBPI reference 50 + VBP reference 200 + replica feed 404 (354 in
* the replica, 50 in the level shift) + VCAS drop 25 = 729 uA (budget 0.6 mA with the 1/18 replica,
* 150 uA more for the DAC reference's wake: XMN2;
* the replica branch >= 0.25 mA: 0.30 mA at ss_cold, the least).
.subckt bias IREF VB1 VCAS VBP VBPI VDDF SR EN VDD VSS
* IREF (through XSI) into an NMOS diode and 1:1 sinks, each 2 fingers of 5 um, l = 1 um (output
* resistance and matching; Vov about 0.15 V, so each sink stays saturated from about 0.2 V up).
* Their gate line is NB.
XMN0 NB NB VSS VSS sg13_lv_nmos w=10u l=1u ng=2        $ IREF diode, 50 uA
XMN1 VBPI NB VSS VSS sg13_lv_nmos w=10u l=1u ng=2        $ 1:1 sink for the replica feed's PMOS reference
* XMN2 and XMPD at four times the unit current (200 uA, 4 x 50 uA as 8 fingers and 4 units): the
* DAC's reference line carries the bits' gate decaps (0.6 pF each) at wake and at a code step, and
* at 50 uA VBP took 80 ns to settle at code 15 after EN rose (schematic); 150 uA over the 0.5 mA
* bias budget for the 100 ns wake row.
XMN2 VBP  NB VSS VSS sg13_lv_nmos w=40u l=1u ng=8        $ 4:1 sink for the DAC's PMOS reference (200 uA)
XMN3 VB1  NB VSS VSS sg13_lv_nmos w=10u l=1u ng=2        $ 1:1 sink of the level shift XR -> VB1
XMN4 VCAS NB VSS VSS sg13_lv_nmos w=5u l=1u ng=1        $ one finger, 25 uA: the VCAS drop's current
* PMOS reference of the replica feed: 50 uA per 40 um / 1 um unit. Wide for the lowest Vsdsat
* (0.16 to 0.22 V over the corners, op bench: the model's floor at this current density), so the
* feed stays saturated with XR 0.27 V below VDD at 1.08 V; l = 1 um for output resistance (the feed
* sits at Vsd 0.27 to 0.55 V against the reference's 0.7 V: l = 0.5 um put I(M1) 6 % higher at tt).
XMPR VBPI VBPI VDDF VDD sg13_lv_pmos w=40u l=1u ng=1        $ replica-feed reference unit, 50 uA
* Replica feed: 8 units as fingers of one device (fingers equal to the reference's: the model's
* current per um moves with the finger width) = 400 uA into XR: 350 uA through the replica,
* 50 uA through the level shift into XMN3.
XMP5 XR VBPI VDDF VDD  sg13_lv_pmos w=320u l=1u ng=8       $ 8 x 50 uA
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
XRC  VDDC VCAS VSS rsil w=1u l=38u b=0                       $ R_C 280 ohm at tt: the VCAS drop
* PMOS reference of the trim DAC: four DAC units (see trim_dac) at 50 uA each, as four fingers.
XMPD VBP VBP VDD VDD   sg13_lv_pmos w=6u l=0.15u ng=4      $ DAC reference, 4 units (see XMN2)
* Decoupling (cmim 1.5 fF/um2). VBP's decap is the DAC's own (trim_dac XCbp, 0.6 pF): the 2.4 pF
* that stood here as well slowed VBP's settling at wake (50 uA slewing 0.75 V) for nothing at RF,
* where the units' own Cgs holds the line to VDD (reference noise corner 35 MHz with 0.6 pF).
XCCAS VCAS VSS cap_cmim w=40u l=40u   $ 2.4 pF: AC ground for M2's gate (R_C x 2.4 pF: 240 MHz; 1 ns at wake)
XCBPI VBPI VDD cap_cmim w=28u l=28u   $ 1.2 pF to VDD: filters the reference's noise into the replica
* ---- Standby (pin EN) ----
* EN buffer: EN -> ENB -> ENI. The first inverter (1 / 2 um: a few fF on the pin) drives ENB, the gates
* of XPF (480 um, about 0.9 pF), XPC and the pull-downs: edges of a few ns, inside the measured wake
* (22.9 to 58.4 ns) and sleep (16.9 to 30.7 ns) figures (wake bench, CI). The second (2 / 4 um) drives
* ENI: the gates of XSI (40 um), XPI and XPD.
XIEN1 ENB EN VSS VSS  sg13_lv_nmos w=1u l=0.13u    $ ENB pull-down
XIEP1 ENB EN VDD VDD  sg13_lv_pmos w=2u l=0.13u    $ ENB pull-up, 2x for the PMOS mobility
XIEN2 ENI ENB VSS VSS sg13_lv_nmos w=2u l=0.13u    $ ENI pull-down
XIEP2 ENI ENB VDD VDD sg13_lv_pmos w=4u l=0.13u    $ ENI pull-up
* XPF: wide (48 fingers of 10 um) so that 0.48 mA drops under 3 mV (above), where a first 240 um one
* cost 1.9 % of I(M1) at ss_cold through the feed's channel-length modulation (schematic op).
XPF  VDDF ENB VDD VDD sg13_lv_pmos w=480u l=0.13u ng=48  $ VDDF switch (on with EN)
* XSI: IREF's series switch; 40 um keeps its drop at ss_cold (gate 1.08 V, source at NB 0.46 V, -40 C)
* to 14 mV, where 10 um dropped 0.42 V and 2 um left a transistor reference 52 mV of Vsd (in triode:
* I(M1) at half).
XSI  IREF ENI NB VSS  sg13_lv_nmos w=40u l=0.13u ng=4  $ IREF's path, closed with EN
* The pull-ups and pull-downs below carry no DC in either state (only their lines' charge), so they are
* near-minimum; each is sized for the time it takes its line to its rail when EN falls, against the
* sleep row's 100 ns: XNV (2 um) discharges VB1's 8.45 pF, XNV2 (2 um) VBPI's gates and 1.2 pF, XPD
* (2 um) VBP's 0.6 pF with the on bits' gates and decaps; XPI, XNB and XNC (1 um) hold a line that
* has no current of its own once the bias is off. Sleep read 16.9 to 30.7 ns (wake bench, CI).
XPI  IREF ENI VDD VDD sg13_lv_pmos w=1u l=0.13u    $ ties IREF to VDD in standby (carries only leakage)
XNB  NB ENB VSS VSS   sg13_lv_nmos w=1u l=0.13u    $ grounds the sinks' gates in standby
* XPC in series with R_C carries 25 uA: 40 um (2 mV), since M1's margin at the trough of a -20 dBm tone
* at ss_drop needs VCAS within about 23 mV of VDD, and a 4 um one dropped 21 mV (VCAS 32 mV below VDD,
* dev op). XNC grounds VCAS in standby (R_C is then cut).
XPC  VDDC ENB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4 $ R_C's supply switch
XNC  VCAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u    $ VCAS to VSS: M2 and M2R off
* Parking: VBPI at VSS (the feed turns on at once at wake and charges VB1 through R_SH while XMPR
* settles VBPI from below; from VDD the 50 uA sink slewed VBPI's 5 pF of gates for 45 ns), VB1 at VSS,
* VBP at VDD (the DAC off).
XNV2 VBPI ENB VSS VSS sg13_lv_nmos w=2u l=0.13u    $ VBPI to VSS in standby (VDDF is cut)
XNV  VB1 ENB VSS VSS  sg13_lv_nmos w=2u l=0.13u    $ VB1 to VSS in standby
XPD  VBP ENI VDD VDD  sg13_lv_pmos w=2u l=0.13u    $ VBP to VDD in standby: the DAC's gates off
.ends bias
