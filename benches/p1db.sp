Brivane input 1-dB compression at 6 GHz, mid-code
* Row: ip1db_dbm -> p1db (printed by brivane.p1db_post, which reads the points below from run.log).
* A 6 GHz tone from an EMF behind 50 ohm (available power P: peak EMF = sqrt(8*P*50)); RFOUT into
* 50 ohm; both pads estimated (50 fF of pad and wiring, ideal C, named Cpad*). Mid-code 8 (D3 high),
* code pins through 1 kOhm. -40 dBm gives the small-signal gain; the bracket -26 to -5 dBm in 3 dB steps
* holds the -20 dBm limit. Each point: 8 ns to settle, then the fundamental at RFOUT by Fourier over
* 12 whole cycles (8 to 10 ns).

.include circuits/brivane.spice

.param amp = 0.001

Vdd   VDD 0 {vdd}
Iref  VDD IREF 50u
VD3s  d3s 0 {vdd}
RD3   d3s D3 1k
VD2s  d2s 0 0
RD2   d2s D2 1k
VD1s  d1s 0 0
RD1   d1s D1 1k
VD0s  d0s 0 0
RD0   d0s D0 1k

Vt    n1 0 SIN(0 {amp} 6e9 0)
Rsrc  n1 RFIN 50
Cpad_in  RFIN 0 50f
Xdut  RFIN RFOUT IREF D3 D2 D1 D0 VDD 0 brivane
Cpad_out RFOUT 0 50f
Rload RFOUT 0 50

.save v(RFOUT)
.control
set num_threads=1
foreach pin -40 -26 -23 -20 -17 -14 -11 -8 -5
  let a = sqrt(8*1e-3*10^($pin/10)*50)
  alterparam amp = $&a
  reset
  tran 1p 10n 0 5p
  let ph = 2*pi*6e9*time
  let vc = v(RFOUT)*cos(ph)
  let vs = v(RFOUT)*sin(ph)
  meas tran ic integ vc from=8n to=10n
  meas tran is integ vs from=8n to=10n
  let aout = 2/2n*sqrt(ic^2 + is^2)
  let pout = 10*log10(aout^2/(2*50)/1e-3)
  echo "p1db point: pin_dbm $pin pout_dbm $&pout"
  destroy all
end
.endc
.end
