* Test stand-in for the top level: a matched 6.02 dB resistive T pad with brivane's ten ports, for the
* known-answer tests of the tran and p1db decks (design-review finding R13).
* T pad for a voltage ratio K = 2 in 50 ohm: series 50*(K-1)/(K+1) = 16.667 ohm, shunt
* 2*50*K/(K^2-1) = 66.667 ohm. Transducer gain 1/4 = -6.0206 dB, matched at both ports.
* A 1.2 kOhm load on VDD (1.2 mW at 1.2 V) and 1 kOhm from IREF to VSS give a known supply power:
* 1.2 V * (1 mA + 50 uA) = 1.26 mW with the bench's 50 uA IREF source hanging on VDD.
.subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 EN VDD VSS
R1 RFIN MID 16.6667
R2 MID RFOUT 16.6667
R3 MID VSS 66.6667
RDD VDD VSS 1.2k
RIR IREF VSS 1k
RD3 D3 VSS 1meg
RD2 D2 VSS 1meg
RD1 D1 VSS 1meg
RD0 D0 VSS 1meg
REN EN VSS 1meg
* The pins' pads, as the product's top level holds its pad blocks: 50 fF each (ideal C).
Cpin  RFIN VSS 50f
Cpout RFOUT VSS 50f
.ends brivane
