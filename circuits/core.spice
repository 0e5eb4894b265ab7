* core: the drawn block of Brivane. Input device and cascode, the load resistor, the output stage,
* the 4-bit trim DAC and the bias mirror. No inductor is inside: Ls (at S), L_L (at P), the
* inter-stage L_x (from X to Y) and the input ladder are in circuits/brivane.spice, and so is the
* replica's source resistor (at SR), which stands for N times Ls's DC resistance beside Ls.
* Ports: G gate of M1, S source of M1 (to Ls), X cascode drain (to L_x), Y output-stage input (from
* L_x), P load tap (to L_L), OD M3's drain, RFOUT output (AC-coupled), F and GM the ends of the
* output stage's feedback inductor Lf (F on Rf, GM M3's gate), VB1 gate bias (through the
* ladder's L2 arm), SR the replica's source (to its resistor), IREF bench reference, D3..D0 trim
* code (D3 = MSB), EN (standby when low, CMOS level; its buffer and switches are in bias), VDD, VSS.
* The blocks' files are included here, so that the configuration lists core as one cell (its
* schematic, or once drawn its extracted netlist) and the benches include only the level above.
.include lna_in.spice
.include load.spice
.include outstage.spice
.include trim_dac.spice
.include bias.spice
.subckt core G S X Y P OD RFOUT F GM VB1 SR IREF D3 D2 D1 D0 EN VDD VSS
Xin   G S X VCAS VSS                lna_in
Xload X P VDD VSS                   load
Xout  Y OD RFOUT F GM VBPI VDDF VDD VSS  outstage
Xdac  OD D3 D2 D1 D0 VBP VDD VSS    trim_dac
Xbias IREF VB1 VCAS VBP VBPI VDDF SR EN VDD VSS  bias
* Supply decap (design review Z1): L_L (at P, through VDD), the DAC's sources and the RF pins' ESD
* diodes return RF current into VDD, which the macro's integrator feeds through a bond wire. Four
* cmim of 58 um square (5.1 pF each, 20.2 pF) from VDD to VSS where those currents meet VDD, so
* that the loop OD - VDD - L_L - X closes on chip (0.8 ohm at 10 GHz against the wire's 63 ohm).
XCdd VDD VSS cap_cmim w=58u l=58u m=4
.ends core
