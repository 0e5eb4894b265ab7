* lna_in: Brivane input device M1 (inductively degenerated through Ls at the top level) and its
* cascode M2. Reference: "An Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless
* Receivers" (Bevilacqua and Niknejad), sections III-A/III-B and IV.
* Ports: G gate of M1 (from the ladder's Lg), S source of M1 (to Ls), X cascode drain (to the
* load and the output stage), VCAS cascode gate bias (from bias), VSS.
*
* M1: 18 RF cells (revision): 6.44 mA at tt (5.97 ss_drop, 5.37 ss_cold, 7.05 ff_cold; op bench,
*   schematic; set by the bias block's replica at 1/18), l = 0.13 um (kit minimum: highest fT). The current is the bias
*   block's (budget about 6 mA); the 0.9 mA more of the feasibility run bought under 0.1 dB of NF.
*   W = 18 x 18 um = 324 um (first cut 432 um): the smaller Ct raises the first stage's current
*   gain at the band top, where M2 and the back end make most of F - 1; gm 66.3 mS at tt (57.3 mS
*   ss_drop, 75.1 mS ff_cold; op bench, code 8, schematic). Band-mean NF at ss_hot 5.38 dB on the
*   extracted core in cell form with the ESD pairs (rf bench, CI), against 6.9 dB for the first
*   cut's 24 cells (schematic).
*   Ls = 0.55 nH (brivane.spice, XLs) and the ladder are centred for noise on the extracted core
*   by brivane/ladder_synth.py --core.
*   Headroom: Vds - Vdsat = 261 / 119 / 129 / 396 mV at tt / ss_drop / ss_cold / ff_cold (op bench,
*   code 8, no tone), and 71 / 78 mV at the trough of a -20 dBm tone at ss_drop / ss_cold (swing
*   bench), above the 50 mV floor; VCAS is the bias block's.
*   rfmode=1 as 18 copies (m=18): the kit's fixed RGO = 40 ohm per instance divides by m to
*   2.2 ohm, plus the distributed finger resistance (18 um in 10 fingers of 1.8 um). One instance
*   with rfmode=1 would carry the whole 40 ohm in series with the gate (R2 of the design review).
*   m copies share one mismatch draw, so the simulated M1-to-replica mismatch is that of one
*   18 um cell: pessimistic for the mirror (R11).
*   Bulk on VSS, not on S: section III-B ties the bulk to the source only with a triple-well
*   device (Fig. 7); the kit's sg13_lv_nmos model used here is a bulk (p-substrate) device with
*   no isolated-well variant, so Csb1 sits across Ls and is inside the ladder synthesis's two-port.
* M2: cascode, 14 copies of 10 um (140 um, 4 fingers of 2.5 um, m = 14 for RGO/14 = 2.9 ohm).
*   Its drain is most of C_X: 122 fF at X with R_L (op bench, tt, schematic) plus 93 fF of drawn
*   wiring, over the 100 fF target; 100 um (m=10) gives 98 fF but costs 0.4 dB of NF and 0.8 dB of
*   the slow part's reach at ss_hot (gm2 16 % lower: M1's drain node loses more current into its
*   capacitance; M1's margin falls to 69 mV) and did not improve the band top (sweeps,
*   doc/design-notes.md). Headroom: M2 keeps >= 331 mV over Vdsat at code 8 (op bench, ss_drop) and
*   223 mV at the trough of a -20 dBm tone (swing bench, ss_drop).
*   Even ng (4) puts the drain strips inside: least drain-bulk C on X.
* No Cp: Cgg of M1 alone sets Ct (the optional Cp G-S cmim is not fitted).
* Drawn (layout/core.py): the wiring capacitance of G, S, the cascode node and X is in the extracted
* netlist that every row runs on; no wire estimate is carried here.
.subckt lna_in G S X VCAS VSS
XM1  D1 G S VSS    sg13_lv_nmos w=18u l=0.13u ng=10 m=18 rfmode=1   $ 324 um: smaller Ct, lower NF (see above)
XM2  X VCAS D1 VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=14 rfmode=1    $ 140 um: gm2 against C_X (see above)
.ends lna_in
