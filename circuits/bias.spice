* bias: Brivane bias block. IREF (50 uA, sunk from the bench reference at VDD) sets every current:
* the NMOS cascode mirror's replica branch (250 uA, M1/M2 at 1/24) gives VB1 for M1 (through the
* ladder's L2 arm, no DC current), a diode gives VCAS for M2, and a PMOS diode of the trim DAC's
* unit gives VBP (10 such units per 0.5 mA LSB). The replica and VCAS feeds mirror a separate
* long-channel PMOS reference (VBPI, l = 0.5 um) so that M1's current does not carry the DAC unit's
* channel-length modulation (l = 0.15 um, chosen for the DAC's capacitance on OD).
* Ports: IREF, VB1 (M1 gate bias; its >= 100 pF decap is in the ladder), VCAS, VBP, VDD, VSS.
* Currents at tt, 1.2 V: IREF 50 + VBPI reference 50 + VBP reference 50 + replica 250 + VCAS branch
* about 85 uA.
.subckt bias IREF VB1 VCAS VBP SR VDD VSS
* IREF into an NMOS diode, mirrored 1:1 into the PMOS reference unit (two fingers each way as
* separate fingers of one device: w/ng = 5 um, l = 1 um for output resistance and matching).
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2        $ IREF diode, 50 uA, Vov ~0.15 V
XMN1 VBPI IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2        $ 1:1 sink for the replica's PMOS reference
XMN2 VBP  IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2        $ 1:1 sink for the DAC's PMOS reference
* PMOS reference of the replica and VCAS feeds: 50 uA, Vsg about 0.72 V (Vov about 0.3 V) at tt;
* l = 0.5 um for output resistance (M1's current follows the replica within a few %).
XMPR VBPI VBPI VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1       $ replica-feed reference unit
* PMOS reference of the trim DAC: one DAC unit (1.5 um / 0.15 um, see trim_dac) at 50 uA.
XMPD VBP VBP VDD VDD   sg13_lv_pmos w=1.5u l=0.15u ng=1    $ DAC reference unit
* Replica source: 5 units as fingers of one device (matched to the reference unit) -> 250 uA.
XMP5 VB1 VBPI VDD VDD  sg13_lv_pmos w=35u l=0.5u ng=7      $ 7 x 50 uA, feeds the replica (6.3 mA / 18)
* Replica of the M1/M2 stack at 1/24: one RF cell of M1 (18 um, 10 fingers of 1.8 um) and M2 / 24
* (4 um in 2 fingers of 2 um: M2's current density, so M2R's Vgs and M1R's Vds follow M2 and M1).
* M1R's gate on the stack's top (low-voltage cascode diode), M2R's gate on VCAS like M2, so M1R
* sees M1's own Vds (VCAS - Vgs2) and I(M1) = 24 x 250 uA = 6.0 mA whatever VCAS is.
XM2R VB1 VCAS DR VSS   sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1   $ M2 / 24 (100 um / 24)
XM1R DR  VB1  SR VSS   sg13_lv_nmos w=18u l=0.13u ng=10 rfmode=1 $ M1 / 24 (one RF cell)
* M1's source sees the DC resistance of Ls (1.88 ohm/nH x 0.80 nH = 1.5 ohm): 9 mV at 6 mA,
* about 10 % of M1's current at gm = 70 mS. The replica carries about 24 x 1.5 = 36 ohm in its
* source (rsil; its tempco against the inductor's metal costs under 1 % of I(M1) at 105 C).
* VCAS = Vgs of a long, narrow diode (0.3 um / 1.5 um at about 85 uA): it sits far above M2's Vgs, so
* M1's Vds = VCAS - Vgs2 clears its Vdsat by >= 64 mV at every corner while M2 keeps >= 187 mV at
* the trough of X's swing (op bench; the first cut's 0.35/0.13 diode left M1 in triode at ss_drop,
* -11 mV). Fed by 2 PMOS units from VBPI; at 1.08 V they run near triode, which lowers VCAS
* where the headroom is short.
XMPC VCAS VBPI VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2      $ 2 units, about 85 uA at tt
XMC  VCAS VCAS VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1   $ VCAS diode: long and narrow, so VCAS sits high (M1 margin >= 64 mV at every corner, op bench)
* Decoupling (cmim 1.5 fF/um2): VCAS and VBP >= 2 pF each.
XCCAS VCAS VSS cap_cmim w=40u l=40u   $ 2.4 pF: AC ground for M2's gate
XCBP  VBP VDD  cap_cmim w=40u l=40u   $ 2.4 pF to VDD: VBP follows VDD for the DAC's PMOS
XCBPI VBPI VDD cap_cmim w=28u l=28u   $ 1.2 pF to VDD: filters the reference's noise into VB1/VCAS
* Wire loads (estimates until drawn): VB1 and VCAS run about 150 um to the RF cells.
.ends bias
