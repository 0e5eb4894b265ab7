* pad6db: matched resistive pi pad for a 50 ohm system with a voltage ratio of exactly 2
* (power loss L = 4, 6.0206 dB). Test input of the project's measurement code, not a product block.
* Pi pad for voltage ratio K: shunt 50*(K+1)/(K-1) = 150 ohm, series 50*(K^2-1)/(2K) = 37.5 ohm.
* Known answers: S21 = S12 = 0.5 (-6.0206 dB), S11 = S22 = 0, mu = 1/|S12*S21| = 4;
* with the pad at T and the source at 290 K: F = 1 + (L-1)*T/290 = 4 at 290 K (6.02 dB).
.subckt pad6db A B VSS
R1 A VSS 150
R2 A B 37.5
R3 B VSS 150
.ends pad6db
