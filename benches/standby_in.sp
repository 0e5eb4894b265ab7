Brivane in standby (EN = 0): the largest input that keeps M1's gate oxide within the supply maximum
* No row of its own: figures for the datasheet. With EN = 0 the input stage is off: VB1 is pulled to
* VSS (bias XNV) and M1's gate sits at VSS through the ladder's L2 and Lg arms, M1 and M2 carry no
* current, so nothing damps the input ladder's resonance with M1's gate capacitance as M1's
* inductively degenerated input does in operation, and a strong signal at RFIN swings the gate more.
*
* Criterion (stated here, the specification has none for standby): M1 is a thin-oxide device; its
* gate-source peak swing may reach the specification's top supply, 1.32 V, and no more. The gate's
* swing v(xdut.g) is read against the source EMF (AC, 3.1 to 10.6 GHz, linear points); the gate
* to source swing v(xdut.g, xdut.s) too, since M1's source lies on ground through Ls only.
*
* Prints:
*   gate_gain_max        largest |v(xdut.g)| / EMF over the band (V/V)
*   gate_gain_fmax_ghz   where it is
*   gs_gain_max          largest |v(xdut.g) - v(xdut.s)| / EMF over the band (V/V)
*   gs_gain_fmax_ghz     where it is
*   standby_in_max_dbm   the available input power at which the gate-source peak swing reaches 1.32 V,
*                        from the larger of the two gains (the gate-source one unless Ls lifts nothing):
*                        peak EMF 1.32 V / gain, and P = EMF^2 / (8 x 50 ohm) (available power of an EMF
*                        behind 50 ohm), in dBm: 20 log10(1.32 / gain) + 10 log10(1000 / 400)
*   standby_in_gate_dbm  the same from the gate's swing alone (gate_gain_max)
*   tran_gs_peak_v       gate-source peak swing in a transient at standby_in_max_dbm and the frequency of
*                        the larger gain: half the peak-to-peak over the last 2 ns of 8 ns (from the
*                        operating point; at 200 steps a cycle: 50 read a Q = 23 tank 5 % low under gear)
*   tran_gate_peak_v     the gate's peak swing in that transient (against ac_gate_peak_v, the AC figure
*                        there; ac_rfin_peak_v is RFIN's linear peak there)
*   tran_gs_abs_max_v    the largest |v(g) - v(s)| in that window (above the peak where the waveform is
*                        lopsided: M1 turns on over the positive half-cycles)
*   tran_peak_v          the transient's peak of the swing that sets the figure (gate-source or gate)
*   tran_vs_ac_db        20 log10(tran_peak_v / 1.32): the transient against the AC figure
*                        (within 1 dB when the circuit is still linear there)
*   tran_rfin_min_v, tran_rfin_max_v   RFIN's least and largest voltage in that window: the ESD
*                        pair (to VSS, to VDD) begins to conduct about 0.6 V beyond its rails
*
* Fixture: VDD at the corner's supply, EN at VSS, IREF tied through 1 MOhm to VDD (the reference is
* off in standby, its pin tied to VDD inside), code 0 (the DAC is off in standby: its reference VBP
* is parked at VDD), a tone from an EMF behind 50 ohm at RFIN, 50 ohm at RFOUT. The RF pins as the
* top level draws them (circuits/brivane.spice: the ESD pairs), no pad estimate added.

.include circuits/brivane.spice

* the transient's tone (peak EMF etone at ftone): set by the .control after the AC run
.param etone=0.1 ftone=6e9
Vdd   VDD 0 {vdd}
Vss   VSS 0 0
Ven   EN 0 0
Rref  VDD IREF 1meg
Vd3   D3 0 0
Vd2   D2 0 0
Vd1   D1 0 0
Vd0   D0 0 0
Vs    ns 0 DC 0 AC 1 SIN(0 {etone} {ftone} 0)
Rsrc  ns RFIN 50
Xdut  RFIN RFOUT IREF D3 D2 D1 D0 EN VDD VSS brivane
Rload RFOUT 0 50

.save v(xdut.g) v(xdut.s) v(RFIN)
.control
set num_threads=1
* ---- AC: gains from the EMF (AC 1 V) to the gate and across gate-source, 10 MHz steps ----
ac lin 751 3.1e9 10.6e9
let gg = mag(v(xdut.g))
let ggs = mag(v(xdut.g) - v(xdut.s))
let fr = real(frequency)
let gmax = vecmax(gg)
let gsmax = vecmax(ggs)
let fg = vecmax(fr*(gg ge gmax))
let fgs = vecmax(fr*(ggs ge gsmax))
* the swing that sets the figure: gate-source (usegs = 1) unless the gate's own is larger
let usegs = gsmax ge gmax
let gworst = gsmax
let ftran = fgs
if gmax gt gsmax
  let gworst = gmax
  let ftran = fg
end
let emf = 1.32/gworst
let pin_dbm = 20*log10(emf) + 10*log10(1000/400)
let pin_gate_dbm = 20*log10(1.32/gmax) + 10*log10(1000/400)
let fg_ghz = fg/1e9
let fgs_ghz = fgs/1e9
echo "gate_gain_max = $&gmax"
echo "gate_gain_fmax_ghz = $&fg_ghz"
echo "gs_gain_max = $&gsmax"
echo "gs_gain_fmax_ghz = $&fgs_ghz"
echo "standby_in_max_dbm = $&pin_dbm"
echo "standby_in_gate_dbm = $&pin_gate_dbm"
* the linear figures at the transient's frequency and power, to set the transient against
let atf = (fr ge ftran - 1) and (fr le ftran + 1)
let ac_gate_peak = vecmax(gg*atf)*emf
let ac_rfin_peak = vecmax(mag(v(RFIN))*atf)*emf
echo "ac_gate_peak_v = $&ac_gate_peak"
echo "ac_rfin_peak_v = $&ac_rfin_peak"
* ---- transient at the worst gate-source frequency and that power ----
* (shell variables: the AC plot's vectors are not the current plot's after the transient starts)
let tstep = 1/(ftran*200)
set emfv = $&emf
set ftr = $&ftran
set tst = $&tstep
set usegs = $&usegs
alterparam etone = $emfv
alterparam ftone = $ftr
reset
tran $tst 8n 0 $tst
let vgs = v(xdut.g) - v(xdut.s)
meas tran tgsmax max vgs from=6n to=8n
meas tran tgsmin min vgs from=6n to=8n
meas tran tgmax max v(xdut.g) from=6n to=8n
meas tran tgmin min v(xdut.g) from=6n to=8n
meas tran rmin min v(RFIN) from=6n to=8n
meas tran rmax max v(RFIN) from=6n to=8n
let gspk = (tgsmax - tgsmin)/2
let gpk = (tgmax - tgmin)/2
let gsabs = tgsmax
if -tgsmin gt tgsmax
  let gsabs = -tgsmin
end
let tpk = $usegs*gspk + (1 - $usegs)*gpk
let trdb = 20*log10(tpk/1.32)
echo "tran_gs_peak_v = $&gspk"
echo "tran_gate_peak_v = $&gpk"
echo "tran_gs_abs_max_v = $&gsabs"
echo "tran_peak_v = $&tpk"
echo "tran_vs_ac_db = $&trdb"
echo "tran_rfin_min_v = $&rmin"
echo "tran_rfin_max_v = $&rmax"
.endc
.end
