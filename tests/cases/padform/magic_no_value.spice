* rfpad, extracted by Magic, one capacitor without its value (test input for layout/padform.py)
.subckt rfpad PAD VDD VSS
Cw0 PAD VDD 1.5e-14
Cw1 PAD VSS
Cw2 VDD VSS 30f
.ends rfpad
