padcap: the RF pad block's capacitance at 6 GHz, seen at its pin
* rfpad (pad, wiring and the kit's 2 kV ESD pair; its core side is the same net as PAD, so the core
* side is tied to the pin) with VDD at {vdd} and VSS at 0. PAD is driven at 0 V DC, where both RF pins
* sit in the macro (C1 and C_c2 block DC), by a 1 V AC source; Y = I/V at 6 GHz.
* c_pad_ff = Im(Y)/omega, the row's figure. For the design notes, the same admittance as a series
* R-C: r_pad_ohm = Re(1/Y), and q_pad = Im(Y)/Re(Y); also c_pad_ff at 3.1 and 10.6 GHz.
Xpad PAD VDD 0 rfpad
VDD VDD 0 {vdd}
VPAD PAD 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 6e9 6e9
let y6 = -i(VPAD)
let c_pad_ff = imag(y6)/(2*pi*6e9)*1e15
let r_pad_ohm = real(1/y6)
let q_pad = imag(y6)/real(y6)
echo "c_pad_ff = $&c_pad_ff"
echo "r_pad_ohm = $&r_pad_ohm"
echo "q_pad = $&q_pad"
ac lin 3 3.1e9 10.6e9
let y = -i(VPAD)
let c = imag(y)/(2*pi*frequency)
let c_pad_ff_3g1 = c[0]*1e15
let c_pad_ff_10g6 = c[2]*1e15
echo "c_pad_ff_3g1 = $&c_pad_ff_3g1"
echo "c_pad_ff_10g6 = $&c_pad_ff_10g6"
.endc
.end
