* rfpad (test input for layout/padform.py)
.subckt rfpad PAD VDD VSS
* the pair
XDp VDD PAD VSS diodevdd_2kv  $ PAD to VDD
XDn VDD PAD VSS
+ diodevss_2kv m=1
.ends rfpad
