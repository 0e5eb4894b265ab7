Brivane headroom at the trough of a -20 dBm 6 GHz tone (no row of its own; design review R9, W1, W2)
* Prints, at the corner's VDD and temperature, from a transient with the tone on:
*   m1_trough_mv, m2_trough_mv     least Vds - Vdsat of M1 and M2 over the measured cycles, mid-code 8
*   dac_trough_mv                  least Vsd - Vsdsat of the DAC's conducting devices (the fixed
*                                  source XP0 and the MSB XPB3), mid-code
*   m3_trough_mv                   least Vds - Vdsat of M3 (OD's level is set below M3's VGS, W2)
*   x_pp_mv, od_pp_mv              peak-to-peak swing at X and at OD, mid-code
*   held_code                      the code a trim at 1.2 V, 27 C puts on this part (of the 16 codes,
*                                  S21 at 6 GHz nearest 10 dB; the production search lands on it for
*                                  a monotonic table), then held at the corner
*   m1_trough_held_mv, m2_trough_held_mv, m3_trough_held_mv, dac_trough_held_mv, od_pp_held_mv   the same at the held
*                                  code (the DAC's figure over every bit that conducts there)
* Targets: M1 and M2 >= 50 mV, the DAC >= 0, at ss_drop and ss_cold (M1, M2) and at ss_hot,
* ss_drop and ss_cold (DAC).
* Fixture as the p1db bench: a 6 GHz tone from an EMF behind 50 ohm (available power P: peak EMF =
* sqrt(8*P*50)), RFOUT into 50 ohm (the pins' pads and ESD pairs are the macro's own, rfpad),
* code pins and EN (high) through 1 kOhm. The transient starts from the operating point with the
* tone on: 3 ns at a coarse step (20 ps at most) to settle (the bias nodes and coupling capacitors
* settle within 1 ns: a 16 ns run moved X's mean by 0.2 mV after 1 ns, ss_drop), then 3 whole cycles
* (3.0 to 3.5 ns) at 1 ps, forced by the breakpoints of a pulse source that drives only its own resistor.
* Devices are probed by name: run with --schematic.

.include circuits/brivane.spice

.param code = 8
.param amp = {sqrt(8*1e-3*10^(-20/10)*50)}
Vdd   VDD 0 {vdd}
Iref  VDD IREF 50u
Vd3   D3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd2   D2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd1   D1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0   D0s 0 {vdd*(code-2*floor(code/2))}
Rd3   D3s D3 1k
Rd2   D2s D2 1k
Rd1   D1s D1 1k
Rd0   D0s D0 1k
Ven   ENs 0 {vdd}
Ren   ENs EN 1k
Vt    n1 0 DC 0 AC 1 SIN(0 {amp} 6e9 0)
Rsrc  n1 RFIN 50
Xdut  RFIN RFOUT IREF D3 D2 D1 D0 EN VDD 0 brivane
Rload RFOUT 0 50
* breakpoints every 1 ps from 3.0 ns: fine steps over the measured cycles only
Vbk   bk 0 PULSE(0 1m 3n 1p 1p 0 2p)
Rbk   bk 0 1k
* the circuit temperature as a node voltage, to restore it after the trim point
Btemp tnode 0 V=temper
Rtemp tnode 0 1k

.save v(xdut.x) v(xdut.od) v(tnode) v(rfout) v(vdd)
+ @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[vds] @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xdac.xp0.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xp0.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xdac.xpb0.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xpb0.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xdac.xpb1.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xpb1.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xdac.xpb2.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xpb2.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vdss]

.control
set num_threads=1
* ---- mid-code 8 at the corner ----
op
let tcorner = v(tnode)
let vcorner = v(vdd)
set tc = $&tcorner
set vc = $&vcorner
tran 1p 3.5n 0 20p
let m1 = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vdss]
let m2 = @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vdss]
let m3 = @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[vds] - @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[vdss]
meas tran m3n min m3 from=3n to=3.5n
let p0 = @n.xdut.xcore.xdac.xp0.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xp0.nsg13_lv_pmos[vdss]
let p3 = @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vdss]
meas tran m1n min m1 from=3n to=3.5n
meas tran m2n min m2 from=3n to=3.5n
meas tran p0n min p0 from=3n to=3.5n
meas tran p3n min p3 from=3n to=3.5n
meas tran xpp pp v(xdut.x) from=3n to=3.5n
meas tran odpp pp v(xdut.od) from=3n to=3.5n
let m1t = m1n*1000
let m2t = m2n*1000
let m3t = m3n*1000
let dact = p0n*1000
if p3n lt p0n
  let dact = p3n*1000
end
let xppm = xpp*1000
let odppm = odpp*1000
echo "m1_trough_mv = $&m1t"
echo "m2_trough_mv = $&m2t"
echo "m3_trough_mv = $&m3t"
echo "dac_trough_mv = $&dact"
echo "x_pp_mv = $&xppm"
echo "od_pp_mv = $&odppm"
* ---- the held code: S21 at 6 GHz at 1.2 V, 27 C for the 16 codes, nearest 10 dB ----
alterparam vdd = 1.2
alterparam amp = 0
set best = 1e9
set held = -1
foreach cc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $cc
  reset
  option temp = 27
  ac lin 1 6e9 6e9
  let s21 = 20*log10(2*abs(v(rfout)))
  let err = abs(s21 - 10)
  if err lt $best
    set best = $&err
    set held = $cc
  end
  echo "trim point: code $cc s21_6g_db $&s21"
  destroy
end
echo "held_code = $held"
* ---- the held code at the corner ----
alterparam vdd = $vc
alterparam amp = {sqrt(8*1e-3*10^(-20/10)*50)}
alterparam code = $held
reset
option temp = $tc
tran 1p 3.5n 0 20p
let m1 = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vdss]
let m2 = @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vdss]
let m3 = @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[vds] - @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[vdss]
meas tran m3n min m3 from=3n to=3.5n
meas tran m1n min m1 from=3n to=3.5n
meas tran m2n min m2 from=3n to=3.5n
meas tran odpp pp v(xdut.od) from=3n to=3.5n
meas tran tnow avg v(tnode) from=3n to=3.5n
* the DAC: the fixed source and every bit whose code pin is high
let dach = 1e9
let p = @n.xdut.xcore.xdac.xp0.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xp0.nsg13_lv_pmos[vdss]
meas tran pn min p from=3n to=3.5n
let dach = pn
let bitv = $held
if bitv ge 8
  let p = @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vdss]
  meas tran pn min p from=3n to=3.5n
  if pn lt dach
    let dach = pn
  end
  let bitv = bitv - 8
end
if bitv ge 4
  let p = @n.xdut.xcore.xdac.xpb2.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb2.nsg13_lv_pmos[vdss]
  meas tran pn min p from=3n to=3.5n
  if pn lt dach
    let dach = pn
  end
  let bitv = bitv - 4
end
if bitv ge 2
  let p = @n.xdut.xcore.xdac.xpb1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb1.nsg13_lv_pmos[vdss]
  meas tran pn min p from=3n to=3.5n
  if pn lt dach
    let dach = pn
  end
  let bitv = bitv - 2
end
if bitv ge 1
  let p = @n.xdut.xcore.xdac.xpb0.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb0.nsg13_lv_pmos[vdss]
  meas tran pn min p from=3n to=3.5n
  if pn lt dach
    let dach = pn
  end
end
let m1h = m1n*1000
let m2h = m2n*1000
let m3h = m3n*1000
let dach = dach*1000
let odh = odpp*1000
let tdiff = abs(tnow - $tc)
if tdiff gt 0.01
  echo "swing bench: the held-code run is not at the corner's temperature"
  quit 1
end
echo "m1_trough_held_mv = $&m1h"
echo "m2_trough_held_mv = $&m2h"
echo "m3_trough_held_mv = $&m3h"
echo "dac_trough_held_mv = $&dach"
echo "od_pp_held_mv = $&odh"
.endc
.end
