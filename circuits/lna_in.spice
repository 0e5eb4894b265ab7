* lna_in: Brivane input device M1 (inductively degenerated through Ls at the top level) and its
* cascode M2. Reference: "An Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless
* Receivers" (Bevilacqua and Niknejad), sections III-A/III-B and IV.
* Ports: G gate of M1 (from the ladder's Lg), S source of M1 (to Ls), X cascode drain (to the
* load and the output stage), VCAS cascode gate bias (from bias), VSS.
*
* M1: 6.0 mA (set by bias: replica at 1/24, 250 uA), l = 0.13 um (kit minimum: highest fT).
*   W = 24 x 18 um = 432 um: Cgg about 610 fF at 6 mA, tt, so Ct = Cgs (+ Cgd, wires) lands on
*   Table I's 650 fF without a Cp capacitor (no MIM corner on Ct, no added Cp noise, most gm for
*   the Ct the ladder needs). gm 71.7 mS at tt (62.7 mS ss_drop, 81.2 mS ff_cold, op bench).
*   Ls = 0.80 nH (brivane.spice, XLs): Re{Zin} at the gate is 38 ohm at 6 GHz (op bench, tt);
*   gm*Ls/Ct overstates it, since Cgd through the cascode shunts the gate (design-notes, 1).
*   rfmode=1 as 24 copies (m=24): the kit's fixed RGO = 40 ohm per instance divides by m to
*   1.7 ohm, plus the distributed finger resistance (18 um in 10 fingers of 1.8 um). One instance
*   with rfmode=1 would carry the whole 40 ohm in series with the gate (R2 of the design review).
*   m copies share one mismatch draw, so the simulated M1-to-replica mismatch is that of one
*   18 um cell: pessimistic for the mirror (R11: sigma 4.4% of I(M1), rf bench).
*   Bulk on VSS, not on S: section III-B ties the bulk to the source only with a triple-well
*   device (Fig. 7); the kit's sg13_lv_nmos model used here is a bulk (p-substrate) device with
*   no isolated-well variant, so Csb1 sits across Ls and is taken into the Ls/Ct centring run.
* M2: cascode, 10 copies of 10 um (100 um, 4 fingers of 2.5 um, m = 10 for RGO/10 = 4 ohm).
*   Its drain is most of C_X: the first cut's 192 um put about 150 fF on X (rf fixture, tt) and
*   the gain fell 4.6 dB from 6 to 10.6 GHz; with 100 um C_X is 120 fF at 6 GHz and 184 fF at
*   10.6 GHz (op bench, tt) (design-notes, 7). Headroom: X sits at VDD - 6 mA * (R_L + Rs(L_L)), about 0.2 V above the plan's
*   VDD - 0.45 V because R_L came out at 30 ohm, which pays for M2's larger Vdsat (op bench).
*   Even ng (4) puts the drain strips inside: least drain-bulk C on X.
* No Cp: Cgg of M1 alone sets Ct (the optional Cp G-S cmim is not fitted).
* Wire loads (estimates until drawn): CwG 15 fF on G (gate bus over 24 RF cells, about 60 um of
* M3 at 0.1 fF/um plus the pad-side via stack), CwS 10 fF on S (wide source strap to the Ls pad),
* X's wire load (M2 drain strap to R_L and C_c1) is counted once, as CwX in load.
.subckt lna_in G S X VCAS VSS
XM1  D1 G S VSS    sg13_lv_nmos w=18u l=0.13u ng=10 m=18 rfmode=1   $ 324 um (revision: 18 cells)
XM2  X VCAS D1 VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=14 rfmode=1    $ 140 um (revision, feasibility run)
.ends lna_in
