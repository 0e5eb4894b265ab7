* rfpad with a diode on a net that is no port (test input for layout/padform.py)
.subckt rfpad PAD VDD VSS
XDp VDD PADX VSS diodevdd_2kv
XDn VDD PAD VSS diodevss_2kv
.ends rfpad
