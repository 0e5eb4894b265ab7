* core: the drawn block of Brivane. Input device and cascode, the load resistor, the output stage,
* the 4-bit trim DAC and the bias mirror. The inductors (Ls at S, L_L at P) and the input ladder
* stay outside, in circuits/brivane.spice.
* Ports: G gate of M1, S source of M1 (to Ls), X cascode drain, P load tap (to L_L), OD M3's drain,
* RFOUT output (AC-coupled), VB1 gate bias (through the ladder's L2 arm), IREF bench reference,
* D3..D0 trim code (D3 = MSB), VDD, VSS.
.subckt core G S X P OD RFOUT VB1 IREF D3 D2 D1 D0 VDD VSS
Xin   G S X VCAS VSS            lna_in
Xload X P VDD VSS               load
Xout  X OD RFOUT VSS            outstage
Xdac  OD D3 D2 D1 D0 VBP VDD VSS trim_dac
Xbias IREF VB1 VCAS VBP VDD VSS bias
.ends core
