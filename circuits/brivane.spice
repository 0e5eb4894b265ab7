* brivane: the top level of the macro. Input ladder (three-section band-pass Chebyshev, pad
* included in its synthesis), the lumped inductors that stay outside the drawn core, and the core.
* Ports: RFIN, RFOUT (50 ohm, AC-coupled), IREF (50 uA sunk), D3..D0 (trim code), VDD, VSS.
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 VDD VSS
Xlad  RFIN G VB1 VSS ladder
XLs   S VSS  ind_q8 l=0.80n  $ Ls: lna_in design with the ladder synthesis (Re{Zin} ~50 ohm at 6 GHz, tt)
XLL   P VDD  ind_q8 l=2.71n  $ L_L: shunt peak of the load; resonates C_X (about 110 fF with M2 and the output stage) near 9 GHz
Xcore G S X P OD RFOUT VB1 IREF D3 D2 D1 D0 VDD VSS core
* M1's induced gate noise topped up to delta = 1.33 (noise model only; see igate_fig19.spice)
Xig   G S igate_fig19
.ends brivane
