Brivane wake bench: standby current, wake and sleep of a duty-cycled frame (the integrator's view)
* Parameters (brivane/wakebench.py fills them in, with the corner's vdd and temperature):
*   code      the trim code on D3..D0 (0 to 15)
*   start     0: start A, after an unbounded sleep; 1: start B, power-up with EN low
*   en_hold   1 holds EN high from t = 0 (the bench's AC reading of S21 at 6 GHz for the trim), else 0
*   t_rf      the max time step, throughout the frame (see Time steps below)
*
* Timeline, start A (start = 0): the transient starts from the DC operating point with EN = 0, the
*                         state an unbounded sleep leaves;
*           4.95 - 9.95 ns  standby supply current, averaged over 30 whole cycles of the tone (from
*                         the transient, not from .op)
*              10 ns      EN rises (50 % point of its source's 100 ps edge): t_on
*   t_on - t_on + 150 ns  the awake period: the tone's gain read; its settled value from the last
*                         5 ns of it
*       t_off = t_on + 150 ns  EN falls; the supply current is followed for 150 ns; its last 5 ns
*                         give the standby current after the sleep
* Start B (start = 1):   0 - 100 ns  VDD ramps 0 -> vdd with EN low (the reference generator's sink
*                         with it); the code pins rise at 100 ns (100 ps edges); a wait of 50 ns;
*           144.95 - 149.95 ns  standby supply current, averaged
*              150 ns     EN rises: t_on; then as start A.
* The 6 GHz tone of -30 dBm available (an EMF behind 50 ohm: peak EMF sqrt(8 P 50)) runs throughout;
* RFOUT sees 50 ohm. The pins' pads and ESD pairs are the macro's own (the drawn pad block rfpad).
* The supply current is i(Vdd) alone: the bench reference (below) draws its output from the macro's
* VDD, and the reference generator's own current from a source of its own.

.include circuits/brivane.spice

.param code=8 start=0 en_hold=0
.param amp = {sqrt(8*1e-6*50)}  $ -30 dBm = 1 uW available: peak EMF 20 mV
.param t_on = {10n + 140n*start}
.param t_awake = 150n
.param t_off = {t_on + t_awake}
.param t_sleep = 150n
.param t_stop = {t_off + t_sleep}
.param t_rf = {1/(16*6e9)}  $ the max step: one sixteenth of the tone's period (see Time steps)
.param b3 = {floor(code/8)-2*floor(code/16)}
.param b2 = {floor(code/4)-2*floor(code/8)}
.param b1 = {floor(code/2)-2*floor(code/4)}
.param b0 = {code-2*floor(code/2)}
* The frame's times as vectors of the control section (the bench reads them after each run).
.csparam t_on = {t_on}
.csparam t_off = {t_off}
.csparam t_stop = {t_stop}
.csparam amp = {amp}
.csparam t_rf = {t_rf}

* Supply: the ideal source Vdd, with the rf bench's optional bond wire (design review Z1): lbond (H)
* and rbond (ohm) in series to the macro's VDD pin, from a corner's params (0 where a corner has
* none). With both 0 the two are shorts (a 0 H inductor is a 0 V branch; rbond is a current-controlled
* source, since ngspice turns a 0 ohm resistor into 1e-12 ohm). i(Vdd) is the supply current.
.param lbond=0 rbond=0
Vdd   VDDS 0 PWL(0 {vdd*(1-start)} 100n {vdd})
Lbond VDDS VDDB {lbond}
Hbond VDD VDDB Vdd {rbond}

* Code pins and EN: 0 or vdd, each through 1 kOhm, 100 ps edges. At start B the code pins rise at
* 100 ns, after the ramp. EN's 50 % points are t_on and t_off.
VD3s  d3s 0 PWL(0 {vdd*b3*(1-start)} 100n {vdd*b3*(1-start)} 100.1n {vdd*b3})
RD3   d3s D3 1k
VD2s  d2s 0 PWL(0 {vdd*b2*(1-start)} 100n {vdd*b2*(1-start)} 100.1n {vdd*b2})
RD2   d2s D2 1k
VD1s  d1s 0 PWL(0 {vdd*b1*(1-start)} 100n {vdd*b1*(1-start)} 100.1n {vdd*b1})
RD1   d1s D1 1k
VD0s  d0s 0 PWL(0 {vdd*b0*(1-start)} 100n {vdd*b0*(1-start)} 100.1n {vdd*b0})
RD0   d0s D0 1k
VENs  ens 0 PWL(0 {vdd*en_hold} {t_on-50p} {vdd*en_hold} {t_on+50p} {vdd} {t_off-50p} {vdd} {t_off+50p} {vdd*en_hold})
REN   ens EN 1k

* The tone (and, for the bench's AC reading, ac 1: S21 = 2 v(RFOUT)).
Vt    n1 0 DC 0 AC 1 SIN(0 {amp} 6e9 0)
Rsrc  n1 RFIN 50
Xdut  RFIN RFOUT IREF D3 D2 D1 D0 EN VDD 0 brivane
Rload RFOUT 0 50

* IREF: the bench reference as the transistor output it is. An ideal 50 uA sink into a
* diode-connected PMOS sets the gate PG; the mirror's output PMOS, from the macro's VDD, feeds IREF,
* so its current counts in i(Vdd) and falls to leakage when the macro opens IREF's path (EN low,
* IREF held near VDD: the output's Vsd near 0). The diode hangs on Eref, the reference generator's
* own supply: a copy of the macro's VDD pin voltage (through the bond wire too), so that both PMOS
* see one source voltage, while Eref's current is not the macro's. Both 40 um / 1 um, the bias
* block's PMOS reference unit (Vsdsat 0.16 to 0.22 V at 50 uA over the corners): the output stays
* saturated with IREF's NMOS diode near 0.5 V at 1.08 V; l = 1 um for output resistance. They stand
* after Xdut, so that in a mismatch sample the macro draws what it draws in the rf bench's fixture.
Eref  VREF 0 VDD 0 1
Igen  PG 0 PWL(0 {50u*(1-start)} 100n 50u)  $ the generator's 50 uA (ramps with the supply at start B)
XMrd  PG PG VREF VREF sg13_lv_pmos w=40u l=1u ng=1    $ reference diode, 50 uA
XMro  IREF PG VDD VDD sg13_lv_pmos w=40u l=1u ng=1    $ mirror output into IREF, 1:1

* Time steps. The tone runs throughout, so ngspice's truncation-error control (gear, reltol 1e-4)
* holds every stretch near 5 ps, asleep too (the ladder carries the tone): 13 min for a 610 ns frame
* on the extracted core at tt. Relaxed (trtol=1000), it leaves the sleep at the 500 ps of tran.sp,
* but forcing the awake period by breakpoints then costs four points a breakpoint (ngspice cuts the
* step to a tenth after each and restarts at first order) and reads the gain 0.30 dB low with one
* every 20.8 ps (gear) or 0.08 dB (trap), 4271 points over 20 ns. A max step of one eighth of the
* tone's period throughout, with the trapezoidal rule (no numerical damping) and trtol=1000 (the
* step stays at t_rf), takes 966 points over those 20 ns and reads the gain 0.07 dB below 2.5 ps
* breakpoints (gear, 35075 points) and the sliding tone 0.13 dB below it: fewer points over the
* whole frame than forced breakpoints over the awake period alone. gear at the same step read it
* 4.7 dB low (its damping at 8 points a cycle on the ladder's resonances). Extracted core, tt,
* EN held high, mid-code (scratch tops of circuits/brivane.spice with an EN pin, build/ only).
* With t_rf halved (T/16, 10.4 ps) the wake figure moved by 0.1 ns: 12.49 ns at T/8 (14916 points,
* 70 s) against 12.39 ns at T/16 (29795 points, 135 s), settled gain 10.84 / 10.98 dB, S21 with EN
* held high 11.04 dB (start A, mid-code, extracted core at tt, wakebench's measurement, on a scratch
* top whose EN switches the load's supply by a PMOS header with the bias left on: a wake that settles).
* At ss_drop T/8 was not enough: the settled gain read 8.24 dB against 8.75 dB of S21 with EN held
* high (the bench's 0.5 dB check failed), and the tone's 4-cycle amplitude at 150 ns read 8.46 / 8.64 dB
* at T/16 / T/32 (the macro with EN, extracted core, start A, held code 5, scratch copies of this deck):
* the step is T/16 (10.4 ps), about 2 min a run.
.option method=trap trtol=1000

.save v(RFOUT) i(Vdd)
.control
set num_threads=1
tran 1p $&t_stop 0 $&t_rf
wrdata wake.dat v(RFOUT) i(Vdd)
.endc
.end
