* rfpad, extracted by Magic from a layout whose VDD label reads VDDA (test input for layout/padform.py)
.subckt rfpad PAD VDDA VSS
Cw0 PAD VDDA 1.5e-14
Cw1 PAD VSS 4.5e-14
Cw2 VDDA VSS 30f
.ends rfpad
