* rfpad, already holding an ESD instance (test input for layout/padform.py)
.subckt rfpad PAD VDD VSS
XDp VDD PAD VSS diodevdd_2kv
Cw0 PAD VDD 1.5e-14
.ends rfpad
