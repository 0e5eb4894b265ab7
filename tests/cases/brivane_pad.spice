* brivane (stand-in for tests only): the 6 dB pad between RFIN and RFOUT with brivane's ten ports,
* plus probes that let a test see the bench's code, supply, temperature and mismatch sample:
*   D3..D0: 1 kOhm to VSS each, so V(Dn) = vdd*bit/2 behind the bench's 1 kOhm drivers;
*   EN:     1 kOhm to VSS, likewise (the bench drives it high);
*   IREF:   a diode-connected kit NMOS, so V(IREF) moves with the mismatch sample and temperature;
*   VDD:    10 kOhm with tc1 = 0.01/K to VSS, so I(VDD) shows the temperature and the supply.
* Needs the kit's MOS models (the bench header). Not a product block.
*   code:   a series resistor after the pad, 10 ohm per code step below 15 (1 mOhm at code 15), read
*           from the bench's own `code` parameter, so that S21 rises with the code and the trim
*           (target 10 dB, beyond any passive network's reach) ends at code 15, where the stand-in
*           is the plain 6 dB pad within 1e-5 of 50 ohm.
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 EN VDD VSS
Xpad RFIN PO VSS pad6db
Rcode PO RFOUT {1e-3 + 10*(15 - code)}
RD3 D3 VSS 1k
RD2 D2 VSS 1k
RD1 D1 VSS 1k
RD0 D0 VSS 1k
REN EN VSS 1k
XMref IREF IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Rtemp VDD VSS 10k tc1=0.01
* The pins' pads, as the product's top level holds its pad blocks: 50 fF each (ideal C).
Cpin  RFIN VSS 50f
Cpout RFOUT VSS 50f
.ends brivane
