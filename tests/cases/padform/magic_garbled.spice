* rfpad, extracted by Magic, one value garbled (test input for layout/padform.py)
.subckt rfpad PAD VDD VSS
Cw0 PAD VDD 1.5e-14
Cw1 PAD VSS 4.5x-14
Cw2 VDD VSS 30f
.ends rfpad
