Brivane power-up transient: supply ramp, a -30 dBm 6 GHz tone, then a small input step
* Rows: pdc_mw -> power, gain_db -> function_tt and function, settle_ns -> startup, ring_db -> ring.
*
* Timeline:   0 - 100 ns     VDD ramps 0 -> vdd; IREF (50 uA, ideal, from VDD) ramps with it
*           100 ns           D3 rises (mid-code 8 = 1000b) and EN rises (1 = on), each through 1 kOhm
*                            with a 100 ps edge
*           900 - 1000 ns    idle supply current and power, averaged
*          1000 - 1004 ns    -30 dBm available 6 GHz tone (24 cycles); Fourier over 1002 - 1004 ns
*          1010 ns           2 mV EMF input step, 20 ps edges; output p-p over 1010-1012 and 1020-1030 ns
* The source is an EMF behind 50 ohm (available power P: peak EMF = sqrt(8*P*50)); RFOUT sees 50 ohm.
* The pins' pads and ESD pairs are the macro's own (the drawn pad block rfpad).

.include circuits/brivane.spice

.param amp = {sqrt(8*1e-6*50)}  $ -30 dBm = 1 uW available: peak EMF 20 mV

* Supply bond wire (design review Z1): lbond (H) and rbond (ohm) in series between the ideal source
* and the macro's VDD pin, from a corner's params; 0 where a corner has none (these defaults: signoff
* writes a corner's params again after the deck, which override them; checked on a scratch corner).
* With both 0 the two elements are shorts: ngspice takes a 0 H inductor as a 0 V branch, and rbond is
* a current-controlled source (V(VDDB) - V(VDD) = rbond x the supply current) because ngspice turns a
* 0 ohm resistor into 1e-12 ohm with a warning. The source keeps its name, so i(Vdd) is still the
* supply current; v(VDD) is the macro's pin.
.param lbond=0 rbond=0
Vdd   VDDS 0 PWL(0 0 100n {vdd})
Lbond VDDS VDDB {lbond}
Hbond VDD VDDB Vdd {rbond}
Iref  VDD IREF PWL(0 0 100n 50u)
VD3s  d3s 0 PWL(0 0 100n 0 100.1n {vdd})
RD3   d3s D3 1k
VD2s  d2s 0 0
RD2   d2s D2 1k
VD1s  d1s 0 0
RD1   d1s D1 1k
VD0s  d0s 0 0
RD0   d0s D0 1k
VENs  ens 0 PWL(0 0 100n 0 100.1n {vdd})
REN   ens EN 1k

* Tone burst: the second source cancels the first from 1004 ns on (24 whole cycles later).
Vt1   n1 0  SIN(0 {amp} 6e9 1000n)
Vt2   n2 n1 SIN(0 {-amp} 6e9 1004n)
Vst   n3 n2 PULSE(0 2m 1010n 20p 20p 1 2)
Rsrc  n3 RFIN 50
* Time steps: at most 500 ps through the quiet start-up, where no RF is measured; three isolated
* pulse trains (into their own 1 kOhm, connected to nothing else), whose edges are breakpoints,
* force a step every 2.5 ps over the tone (1000 - 1004 ns), every 5 ps over the step's first 2 ns
* and every 10 ps over 1012 - 1030 ns (extracted core at tt: the same ring_db within 1e-4 dB as with
* 5 ps throughout, in 4 min against 6).
* At tt, schematic: gain 7.926 dB in 13 s, against 7.926 dB in 40 s with 2.5 ps over 1000-1040 ns;
* 8.288 dB with no forced steps at 20 ps, so the forced steps carry the accuracy.
Vbrk1 brk1 0 PULSE(0 1m 1000n 2.5p 2.5p 2.5p 10p 400)
Rbrk1 brk1 0 1k
Vbrk2 brk2 0 PULSE(0 1m 1010n 5p 5p 5p 20p 100)
Rbrk2 brk2 0 1k
Vbrk3 brk3 0 PULSE(0 1m 1012n 10p 10p 10p 40p 450)
Rbrk3 brk3 0 1k
Xdut  RFIN RFOUT IREF D3 D2 D1 D0 EN VDD 0 brivane
Rload RFOUT 0 50

.save v(RFOUT) v(VDD) i(Vdd)
.control
set num_threads=1
tran 1p 1030n 0 500p
* idle supply current (the IREF source hangs on VDD: counted in supply power)
let idd = -i(Vdd)
meas tran iavg avg idd from=900n to=1000n
meas tran vddv avg v(VDD) from=900n to=1000n
let pdc = iavg*vddv*1000
* start-up: last time after the supply reached 95% at which idd is more than 2% from its final value
let bad = abs(idd - iavg) gt 0.02*abs(iavg)
let late = time lt 1000n
let tlast = vecmax(time*bad*late)
let tsettle = (tlast - 95n)*1e9
if tsettle lt 0
  let tsettle = 0
end
* fundamental of the tone at RFOUT by Fourier over 12 whole cycles
let ph = 2*pi*6e9*(time - 1000n)
let vc = v(RFOUT)*cos(ph)
let vs = v(RFOUT)*sin(ph)
meas tran ic integ vc from=1002n to=1004n
meas tran is integ vs from=1002n to=1004n
let aout = 2/2n*sqrt(ic^2 + is^2)
let amp = sqrt(8*1e-3*10^(-30/10)*50)
let gdb = 20*log10(2*aout/amp)
* ringing: output p-p 10 to 20 ns after the step against its first 2 ns
meas tran pp1 pp v(RFOUT) from=1010n to=1012n
meas tran pp2 pp v(RFOUT) from=1020n to=1030n
let rdb = 20*log10(pp2/pp1)
echo "pdc_mw = $&pdc"
echo "gain_db = $&gdb"
echo "settle_ns = $&tsettle"
echo "ring_db = $&rdb"
.endc
.end
