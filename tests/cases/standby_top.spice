* Test stand-in for the top level in standby (benches/standby_in.sp): brivane's ten ports, RFIN
* matched by 50 ohm, and a gate node G that a current source from RFIN drives into a parallel tank
* (1 kOhm, 1 nH, C for 7.00 GHz): v(G) = 1 mS x 1 kOhm x v(RFIN) = v(RFIN) at 7 GHz, half the EMF,
* and less elsewhere. The source node S follows G by the factor ks (.param ks, default -0.5): the
* gate-source swing is (1 - ks) times the gate's. A 1.2 kOhm load on VDD.
.param ks=-0.5
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 EN VDD VSS
RIN RFIN VSS 50
GG VSS G RFIN VSS 1m
RT G VSS 1k
LT G VSS 1n
CT G VSS 516.9454f
ES S VSS G VSS {ks}
RS S VSS 1k
ROUT RFOUT VSS 50
RDD VDD VSS 1.2k
RIR IREF VSS 1meg
REN EN VSS 1meg
RD3 D3 VSS 1meg
RD2 D2 VSS 1meg
RD1 D1 VSS 1meg
RD0 D0 VSS 1meg
.ends brivane
