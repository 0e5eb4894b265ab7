* brivane (stand-in for tests only) on the pin order with EN: the wake bench's known answers.
* Not a product block. Needs the kit's MOS models (the bench header) and the header's .param vdd.
*   EN:     a threshold at vdd/2 drives the bias node B to 1 V (EN high) or 0 V (EN low) through
*           20 kOhm and 1 pF: V(B) follows EN with tau = 20 ns from the 50 % point of EN's edge.
*   RF:     RFIN ends in 50 ohm; RFOUT is an EMF behind 50 ohm of 2 g V(RFIN) V(B), so the transducer
*           gain from a 50 ohm EMF into 50 ohm is g V(B), with g = 6 + 0.5 x code dB read from the
*           code pins (D3..D0 at vdd/2 thresholds): 10 dB at code 8, 13.5 dB at code 15.
*   Supply: 1 mA x V(B) from VDD (the bias), 1.2 MOhm from VDD to VSS (1.000 uA at 1.2 V).
*   IREF:   with EN high, a kit NMOS diode behind a kit NMOS switch sinks the bench's reference;
*           with EN low the switch opens and a kit PMOS holds IREF at VDD (the path opened).
* Known answers (from the 50 % point of EN's source edge): wake, the gain within 1 dB of its final
* value: V(B) = 10^(-1/20), t = tau ln(1/(1 - 10^(-1/20))) = 2.2186 tau = 44.37 ns; sleep, the supply
* current below 20 uA: 1 mA exp(-t/tau) + 1 uA = 20 uA, t = tau ln(1000/19) = 79.27 ns; standby
* 1.000 uA at 1.2 V (vdd / 1.2 MOhm, with the kit devices' leakage of a few nA or less).
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 EN VDD VSS
Rin   RFIN VSS 50
Ben   BD VSS V = 0.5*(1 + tanh((V(EN,VSS) - 0.5*vdd)/0.005))
Rb    BD B 20k
Cb    B VSS 1p
Bcode NC VSS V = 8*0.5*(1 + tanh((V(D3,VSS) - 0.5*vdd)/0.005)) + 4*0.5*(1 + tanh((V(D2,VSS) - 0.5*vdd)/0.005))
+ + 2*0.5*(1 + tanh((V(D1,VSS) - 0.5*vdd)/0.005)) + 0.5*(1 + tanh((V(D0,VSS) - 0.5*vdd)/0.005))
Rcode NC VSS 1meg
Bout  OE VSS V = 2*pow(10, (6 + 0.5*V(NC,VSS))/20)*V(RFIN,VSS)*V(B,VSS)
Rout  OE RFOUT 50
Bbias VDD VSS I = 1m*V(B,VSS)
Rleak VDD VSS 1.2meg
XMsw  IREF EN IRD VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMd   IRD IRD VSS VSS sg13_lv_nmos w=10u l=1u ng=2
XMpu  IREF EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
RD3   D3 VSS 1g
RD2   D2 VSS 1g
RD1   D1 VSS 1g
RD0   D0 VSS 1g
* The pins' pads, as the product's top level holds its pad blocks: 50 fF each (ideal C).
Cpin  RFIN VSS 50f
Cpout RFOUT VSS 50f
.ends brivane
