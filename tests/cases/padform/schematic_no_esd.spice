* rfpad without its diodes (test input for layout/padform.py)
.subckt rfpad PAD VDD VSS
.ends rfpad
