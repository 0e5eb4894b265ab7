* core, extracted by Magic (test input for layout/cellform.py)
.subckt core G S OUT VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0 ps=0 w=2u l=0.13u pre_layout=0
X1 OUT G S VSS sg13_lv_nmos ad=0.2p pd=2.2u as=0.3p ps=2.6u w=2u l=0.13u pre_layout=0 rfmode=1
X2 S G OUT VSS sg13_lv_nmos ad=0.5p pd=3.0u as=0.1p ps=2.1u w=2u l=0.13u pre_layout=0 rfmode=1

X4 OUT G S VSS sg13_lv_nmos ad=0.2p pd=2.2u as=0.3p ps=2.6u
+ w=2u l=0.13u pre_layout=0 rfmode=1
X5 OUT G VSS VSS sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 OUT VSS cap_cmim l=10u w=10u
Cw0 G S 1.5e-15
Cw1 OUT VSS 2.25f
Cw2 G OUT 0.25e-15
.ends core
