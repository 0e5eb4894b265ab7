* trim_dac: 4-bit binary PMOS current DAC feeding M3's drain OD. I(code) = 1.0 mA + 0.5 mA*code
* nominal (20 + 10*code unit fingers of 50 uA at the bias reference). Each bit is switched at its
* gate (VBP = on, VDD = off) by a CMOS inverter and a transmission gate driven from its code pin;
* nothing switches in the current path, so OD sees the same drains at every code (design review R6).
* UNIT: sg13_lv_pmos w=1.5u l=0.15u (not the planned 5u/0.5u): with 170 unit fingers on OD the
* planned unit put about 320 fF on OD (0.75 V unit Vsg at 50 uA, ng=1 estimate from the model's
* junction and overlap capacitances), over the 150 fF budget; the 1.5/0.15 unit gives C(OD) of
* 136 / 144 / 143 / 151 fF at codes 0 / 7 / 8 / 15 (op bench, tt, 6 GHz; 141 to 157 fF at ss_cold)
* at Vsg 0.75 V, Vov 0.34 V (>= 0.25 V), Vsdsat 0.31 V at tt. The bias block's VBP diode is this
* same unit at 50 uA. Compliance (design review W2): with V(OD) at M3's VGS the units sat 40 to
* 135 mV into triode at the trough of OD's swing at -20 dBm at the slow corners (swing bench,
* schematic), and units twice as wide gained only 50 to 54 mV for twice C(OD) (275 to 296 fF). The
* room comes from OD's DC level instead: the output stage sets V(OD) about 0.15 V below M3's VGS
* (outstage: R_B and a PMOS source into GM), and the units keep 77 / 92 / 140 mV at mid-code and
* 77 / 191 / 231 mV at the held code at the trough at ss_hot / ss_drop / ss_cold (swing bench,
* schematic). C(OD) of the DAC: 131 to 146 fF at tt, up to 158 fF at code 15 at the slow corners
* (op bench, schematic), over the 150 fF budget at code 15 (design_review.rst, open budgets).
* Fingers of one bit are one ng instance (shared mismatch draw within a bit does not arise:
* ng fingers are separate drawn gates, not m copies).
* Ports: OD (output, M3's drain), D3..D0 (code pins, D3 = MSB), VBP (PMOS reference from bias),
* VDD, VSS.
.subckt trim_dac OD D3 D2 D1 D0 VBP VDD VSS
* Fixed source: 20 unit fingers, 1.0 mA, gate on VBP.
XP0  OD VBP VDD VDD sg13_lv_pmos w=30u l=0.15u ng=20
* VBP decoupled to VDD (the PMOS reference rides on VDD): 0.6 pF cmim (20 um square) against the
* reference's 1/gm (four units at 200 uA, bias XMPD: about 0.6 kohm): a corner near 400 MHz keeps
* the reference's noise off OD in band, with the bits' gate decaps on VBP behind their switches. It
* was 2.4 pF here and 2.4 pF more in bias, which VBP slewed at wake for 100 ns (schematic).
XCbp VBP VDD cap_cmim w=20u l=20u
* Bit D0 LSB, 0.5 mA: 10 fingers.
XPB0 OD G0 VDD VDD sg13_lv_pmos w=15u l=0.15u ng=10
* Inverter D0 -> DB0 (near-minimum devices: static, drives only gates), transmission gate VBP -> G0 when D0 = 1,
* pull-up VDD -> G0 when D0 = 0 (PMOS gate on D0).
XI0N DB0 D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ inverter pull-down: static, loads the pin with a few fF
XI0P DB0 D0 VDD VDD sg13_lv_pmos w=1u l=0.13u     $ inverter pull-up, 2x for the PMOS mobility
XT0N G0 D0 VBP VSS sg13_lv_nmos w=1u l=0.13u      $ gate switch to VBP (NMOS half): carries no DC, only settles the gate
XT0P G0 DB0 VBP VDD sg13_lv_pmos w=1u l=0.13u     $ gate switch to VBP (PMOS half): passes VBP near 0.45 V with the NMOS
XU0  G0 D0 VDD VDD sg13_lv_pmos w=1u l=0.13u      $ pull-up: ties the bit's gate to VDD (off) when its pin is low
* G0 decap to VDD, 0.6 pF (20 um square): holds the bit's gate against OD's swing through Cgd
* (without the four, S21 at 6 GHz fell 1.5 dB and S22 went from -11.2 to -8.4 dB at tt, rf bench,
* schematic). At a bit's turn-on it shares charge with VBP: the reference's 200 uA restores VBP.
XCg0 G0 VDD cap_cmim w=20u l=20u
* Bit D1, 1.0 mA: 20 fingers.
XPB1 OD G1 VDD VDD sg13_lv_pmos w=30u l=0.15u ng=20
* Inverter D1 -> DB1 (near-minimum devices: static, drives only gates), transmission gate VBP -> G1 when D1 = 1,
* pull-up VDD -> G1 when D1 = 0 (PMOS gate on D1).
XI1N DB1 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ inverter pull-down: static, loads the pin with a few fF
XI1P DB1 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u     $ inverter pull-up, 2x for the PMOS mobility
XT1N G1 D1 VBP VSS sg13_lv_nmos w=1u l=0.13u      $ gate switch to VBP (NMOS half): carries no DC, only settles the gate
XT1P G1 DB1 VBP VDD sg13_lv_pmos w=1u l=0.13u     $ gate switch to VBP (PMOS half): passes VBP near 0.45 V with the NMOS
XU1  G1 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u      $ pull-up: ties the bit's gate to VDD (off) when its pin is low
* G1 decap to VDD, 0.6 pF (20 um square): holds the bit's gate against OD's swing through Cgd.
XCg1 G1 VDD cap_cmim w=20u l=20u
* Bit D2, 2.0 mA: 40 fingers.
XPB2 OD G2 VDD VDD sg13_lv_pmos w=60u l=0.15u ng=40
* Inverter D2 -> DB2 (near-minimum devices: static, drives only gates), transmission gate VBP -> G2 when D2 = 1,
* pull-up VDD -> G2 when D2 = 0 (PMOS gate on D2).
XI2N DB2 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ inverter pull-down: static, loads the pin with a few fF
XI2P DB2 D2 VDD VDD sg13_lv_pmos w=1u l=0.13u     $ inverter pull-up, 2x for the PMOS mobility
XT2N G2 D2 VBP VSS sg13_lv_nmos w=1u l=0.13u      $ gate switch to VBP (NMOS half): carries no DC, only settles the gate
XT2P G2 DB2 VBP VDD sg13_lv_pmos w=1u l=0.13u     $ gate switch to VBP (PMOS half): passes VBP near 0.45 V with the NMOS
XU2  G2 D2 VDD VDD sg13_lv_pmos w=1u l=0.13u      $ pull-up: ties the bit's gate to VDD (off) when its pin is low
* G2 decap to VDD, 0.6 pF (20 um square): holds the bit's gate against OD's swing through Cgd.
XCg2 G2 VDD cap_cmim w=20u l=20u
* Bit D3 MSB, 4.0 mA: 80 fingers.
XPB3 OD G3 VDD VDD sg13_lv_pmos w=120u l=0.15u ng=80
* Inverter D3 -> DB3 (near-minimum devices: static, drives only gates), transmission gate VBP -> G3 when D3 = 1,
* pull-up VDD -> G3 when D3 = 0 (PMOS gate on D3).
XI3N DB3 D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ inverter pull-down: static, loads the pin with a few fF
XI3P DB3 D3 VDD VDD sg13_lv_pmos w=1u l=0.13u     $ inverter pull-up, 2x for the PMOS mobility
XT3N G3 D3 VBP VSS sg13_lv_nmos w=1u l=0.13u      $ gate switch to VBP (NMOS half): carries no DC, only settles the gate
XT3P G3 DB3 VBP VDD sg13_lv_pmos w=1u l=0.13u     $ gate switch to VBP (PMOS half): passes VBP near 0.45 V with the NMOS
XU3  G3 D3 VDD VDD sg13_lv_pmos w=1u l=0.13u      $ pull-up: ties the bit's gate to VDD (off) when its pin is low
* G3 decap to VDD, 0.6 pF (20 um square): holds the bit's gate against OD's swing through Cgd.
XCg3 G3 VDD cap_cmim w=20u l=20u
* Drawn as a common-centroid array of 17 units plus dummies, folded in two rows beside M3 with OD on
* TopMetal1 (layout/core.py); OD's wiring is in the
* extracted netlist.
.ends trim_dac
