* rfpad, extracted by Magic, cut short (test input for layout/padform.py)
.subckt rfpad PAD VDD VSS
Cw0 PAD VDD 1.5e-14
Cw1 PAD VSS 4.5e-14
