* brivane: the top level of the macro. Input ladder (three-section band-pass Chebyshev, pad
* included in its synthesis), the lumped inductors that stay outside the drawn core, and the core.
* Ports: RFIN, RFOUT (50 ohm, AC-coupled), IREF (50 uA sunk), D3..D0 (trim code), VDD, VSS.
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 VDD VSS
Xlad  RFIN G VB1 VSS ladder
XLs   S VSS  ind_q8 l=0.5n   $ Ls: set by the lna_in design (gm*Ls/Ct centring)
XLL   P VDD  ind_q8 l=2.5n   $ L_L: set by the load design (shunt-peak zero near 5 GHz)
Xcore G S X P OD RFOUT VB1 IREF D3 D2 D1 D0 VDD VSS core
.ends brivane
