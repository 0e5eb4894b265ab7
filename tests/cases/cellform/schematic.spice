* Test input for layout/cellform.py: a small core whose RF device sits in a sub-block.
.subckt stage G S D VSS
* M1: two RF cells of 4 um in 2 fingers of 2 um each
XM1 D G S VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=2 rfmode=1
XMP D G VSS VSS sg13_lv_pmos w=1u l=0.13u
.ends stage
.subckt core G S OUT VSS
Xa G S OUT VSS stage
XC1 OUT VSS cap_cmim w=10u l=10u
.ends core
