* brivane (stand-in for tests only): a deck that cannot solve. Two ideal sources in a loop across
* VDD make the matrix singular, so the rf bench must exit non-zero. Not a product block.
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 EN VDD VSS
Xpad RFIN RFOUT VSS pad6db
Vloop1 VDD L 0
Vloop2 L VDD 0.1
RD D3 D2 1k
RE D1 D0 1k
RI IREF VSS 1k
RN EN VSS 1k
* The pins' pads, as the product's top level holds its pad blocks: 50 fF each (ideal C).
Cpin  RFIN VSS 50f
Cpout RFOUT VSS 50f
.ends brivane
