Brivane operating point and trim step for the design review (no row of its own)
* Prints, at the corner's VDD and temperature, mid-code 8 (D3 high) unless noted:
*   v_x_v, v_d1_v       cascode drain X and M1's drain (cascode node)
*   i_m1_ma, gm_m1_ms   M1's current (Ls's DC current) and gm (R11: set by the replica at 1/18)
*   i_rep_ma, mirror_ratio  the replica's current (XRSR's) and I(M1) / (18 I(replica)) (V5: within 3 %)
*   v_vcas_v, vcas_drop_mv, v_xr_v, x_minus_xr_mv  VCAS and its drop below VDD (V4), the replica's
*                       cascode drain XR and how far X sits above it (V5)
*   m1_margin_mv        M1's Vds - Vdsat at DC (R9; at the trough of a -20 dBm tone: swing bench)
*   m2_margin_mv        M2's Vds - Vdsat at DC (R9; at the trough: swing bench)
*   margin_<dev>_mv     Vds - Vdsat (PMOS: Vsd - Vsdsat) of every bias device at mid-code: mn0..mn4,
*                       mpr, mp5, m2r, m1r, mpd; and of the DAC's devices that conduct at mid-code
*                       (dac_p0, dac_pb3) and at code 15 (dac_p0_c15, dac_pb0_c15 .. dac_pb3_c15)
*   v_od_v, v_d3_v      M3's drain OD at M3's VGS, the MSB pin at a rail (R1)
*   dac_margin_mv       the DAC's MSB Vsd - Vsdsat at code 15 (compliance, R6, W2; with OD's swing:
*                       swing bench)
*   op_<dev>_{id_ma,vgs_v,vds_v,vdsat_v,gm_ms} at mid-code for dev = m1, m2, m3 and dac3 (the DAC's MSB;
*                       its voltages are source-referred magnitudes, as the PMOS model reports them)
*   i_dac_c0_ma, i_dac_c8_ma, i_dac_c15_ma   M3's current at codes 0, 8, 15 (trim law 1.0 + 0.5*code mA)
*   s21_c7_db, s21_c8_db, step_7_8_db        S21 at 6 GHz at codes 7 and 8 (R1: one step up)
*   the trim table: S21 at 6 GHz for all 16 codes, as text lines "trim table: code N s21_6g_db X"
*   re_zin_6g_ohm, re_zin_6g_ls85_ohm, re_zin_6g_ls115_ohm   Re{Zin} at M1's gate at 6 GHz (M1 + Ls
*                       alone, Lg and the ladder left out), with Ls as drawn and at -15% / +15% (R8)
*   cx_6g_ff, cx_10g6_ff  C_X = Im(Y)/w at X with M2 and the load resistor (P held at VDD; L_x, and
*                       so the output stage, apart) (R5; the revision's budget, C_X <= 100 fF)
*   cy_6g_ff, cy_10g6_ff, gy_6g_ms, gy_10g6_ms  C_Y and G_Y at the output stage's input Y (the DAC
*                       at the code, RFOUT on 50 ohm and its pad, Lf in the feedback) (C_Y <= 100 fF)
* Every figure here is the schematic's (devices probed by name: run with --schematic); the drawn
* core's wiring on X and Y is in layout/core.py's notes (doc/design-notes.md).
*   cod_c0_ff, cod_c7_ff, cod_c8_ff, cod_c15_ff   C(OD) of trim_dac alone at 6 GHz, OD held at 0.75 V (R6)
* The operating points are .op runs; the idle current and start-up come from the tran bench.
* The second fixture builds the core's blocks at the deck's top level (its nets are reachable there):
* bias with its replica resistor, lna_in with Ls, the load resistor with P on VDD, the output stage
* on X directly (L_x left out) into 50 ohm and the DAC.
* M1's gate is biased from VB1 through 10 kOhm and driven through 1 F (both ideal, bench only).
* Fixture: code pins and EN (high) through 1 kOhm, IREF 50 uA from VDD, RFIN from 50 ohm (EMF ac 1),
* RFOUT into 50 ohm; the pins' pads and ESD pairs are the macro's own (the drawn pad block rfpad).

.include circuits/brivane.spice

.param code=8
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
Vin   src 0 dc 0 ac 1
Rsrc  src RFIN 50
Xdut  RFIN RFOUT IREF D3 D2 D1 D0 EN VDD 0 brivane
Rload RFOUT 0 50

* ---- block fixture (R5, R6, R8) ----
.param lsv=0.55n
Iref2 VDD IREFb 50u
Xb2   IREFb VB1b VCASb VBPb VBPIb VDDFb SRb VDD VDD 0 bias
XRSR2 SRb 0 0 rsil w=4u l=5.5u b=0
Rgb   VB1b Gb 10k
Vgd   gsrc 0 dc 0 ac 0
Cgd   gsrc Gb 1
Xin2  Gb Sb Xb VCASb 0 lna_in
XLs2  Sb 0 ind_q8 l={lsv}
Xld2  Xb VDD VDD 0 load
XLf2  Fb GMb ind_q8 l=2.5n
Xo2   Yb ODb RFOUTb Fb GMb VBPIb VDDFb VDD 0 outstage
Xpad2 RFOUTb VDD 0 rfpad
Vy2   Yb 0 dc 0 ac 0
Rl2   RFOUTb 0 50
Xd2   ODb D3 D2 D1 D0 VBPb VDD 0 trim_dac
Ixi   0 Xb dc 0 ac 0
* trim_dac alone, OD held at 0.75 V (about M3's VGS) by a source that also drives it for C(OD)
Xd3   OD3 D3 D2 D1 D0 VBPb VDD 0 trim_dac
Vod3  OD3 0 dc 0.75 ac 0

.control
set num_threads=1
op
let vx = v(xdut.x)
let vd1 = v(xdut.xcore.xin.d1)
let im1 = abs(@r.xdut.xls.r1[i] + @r.xdut.xls.r2[i])*1000
let irep = abs(@n.xdut.xrsr.nr1[ibody])*1000
let ratio = im1/(18*irep)
let vcas = v(xdut.xcore.vcas)
let vcasd = (vdd - vcas)*1000
let vxr = v(xdut.xcore.xbias.xr)
let xmxr = (vx - vxr)*1000
let gm1 = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[gm]*1000
let m1m = (@n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vdss])*1000
let m2m = (@n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vdss])*1000
let vod = v(xdut.od)
let vd3 = v(d3)
let i8 = @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[ids]*1000
echo "v_x_v = $&vx"
echo "v_d1_v = $&vd1"
echo "i_m1_ma = $&im1"
echo "i_rep_ma = $&irep"
echo "mirror_ratio = $&ratio"
echo "v_vcas_v = $&vcas"
echo "vcas_drop_mv = $&vcasd"
echo "v_xr_v = $&vxr"
echo "x_minus_xr_mv = $&xmxr"
echo "gm_m1_ms = $&gm1"
echo "m1_margin_mv = $&m1m"
echo "m2_margin_mv = $&m2m"
echo "v_od_v = $&vod"
echo "v_d3_v = $&vd3"
echo "i_dac_c8_ma = $&i8"
let q = (@n.xdut.xcore.xbias.xmn0.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbias.xmn0.nsg13_lv_nmos[vdss])*1000
echo "margin_mn0_mv = $&q"
let q = (@n.xdut.xcore.xbias.xmn1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbias.xmn1.nsg13_lv_nmos[vdss])*1000
echo "margin_mn1_mv = $&q"
let q = (@n.xdut.xcore.xbias.xmn2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbias.xmn2.nsg13_lv_nmos[vdss])*1000
echo "margin_mn2_mv = $&q"
let q = (@n.xdut.xcore.xbias.xmn3.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbias.xmn3.nsg13_lv_nmos[vdss])*1000
echo "margin_mn3_mv = $&q"
let q = (@n.xdut.xcore.xbias.xmn4.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbias.xmn4.nsg13_lv_nmos[vdss])*1000
echo "margin_mn4_mv = $&q"
let q = (@n.xdut.xcore.xbias.xm2r.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbias.xm2r.nsg13_lv_nmos[vdss])*1000
echo "margin_m2r_mv = $&q"
let q = (@n.xdut.xcore.xbias.xm1r.nsg13_lv_nmos[vds] - @n.xdut.xcore.xbias.xm1r.nsg13_lv_nmos[vdss])*1000
echo "margin_m1r_mv = $&q"
let q = (@n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vds] - @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vdss])*1000
echo "margin_mpr_mv = $&q"
let q = (@n.xdut.xcore.xbias.xmp5.nsg13_lv_pmos[vds] - @n.xdut.xcore.xbias.xmp5.nsg13_lv_pmos[vdss])*1000
echo "margin_mp5_mv = $&q"
let q = (@n.xdut.xcore.xbias.xmpd.nsg13_lv_pmos[vds] - @n.xdut.xcore.xbias.xmpd.nsg13_lv_pmos[vdss])*1000
echo "margin_mpd_mv = $&q"
let q = (@n.xdut.xcore.xdac.xp0.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xp0.nsg13_lv_pmos[vdss])*1000
echo "margin_dac_p0_mv = $&q"
let q = (@n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vdss])*1000
echo "margin_dac_pb3_mv = $&q"
let q = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[ids]*1000
echo "op_m1_id_ma = $&q"
let q = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vgs]
echo "op_m1_vgs_v = $&q"
let q = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vds]
echo "op_m1_vds_v = $&q"
let q = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vdss]
echo "op_m1_vdsat_v = $&q"
let q = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[gm]*1000
echo "op_m1_gm_ms = $&q"
let q = @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[ids]*1000
echo "op_m2_id_ma = $&q"
let q = @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vgs]
echo "op_m2_vgs_v = $&q"
let q = @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vds]
echo "op_m2_vds_v = $&q"
let q = @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vdss]
echo "op_m2_vdsat_v = $&q"
let q = @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[gm]*1000
echo "op_m2_gm_ms = $&q"
let q = @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[ids]*1000
echo "op_m3_id_ma = $&q"
let q = @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[vgs]
echo "op_m3_vgs_v = $&q"
let q = @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[vds]
echo "op_m3_vds_v = $&q"
let q = @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[vdss]
echo "op_m3_vdsat_v = $&q"
let q = @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[gm]*1000
echo "op_m3_gm_ms = $&q"
let q = @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[ids]*1000
echo "op_dac3_id_ma = $&q"
let q = @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vgs]
echo "op_dac3_vgs_v = $&q"
let q = @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vds]
echo "op_dac3_vds_v = $&q"
let q = @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vdss]
echo "op_dac3_vdsat_v = $&q"
let q = @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[gm]*1000
echo "op_dac3_gm_ms = $&q"
ac lin 1 6e9 6e9
let s8 = 20*log10(2*abs(v(rfout)))
alterparam code=7
reset
ac lin 1 6e9 6e9
let s7 = 20*log10(2*abs(v(rfout)))
let st = s7*0 + ac1.s8 - s7
echo "s21_c7_db = $&s7"
let s8b = ac1.s8
echo "s21_c8_db = $&s8b"
echo "step_7_8_db = $&st"
foreach cc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $cc
  reset
  ac lin 1 6e9 6e9
  let st = 20*log10(2*abs(v(rfout)))
  echo "trim table: code $cc s21_6g_db $&st"
end
alterparam code=0
reset
op
let i0 = @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[ids]*1000
echo "i_dac_c0_ma = $&i0"
alterparam code=15
reset
op
let i15 = @n.xdut.xcore.xout.xm3.nsg13_lv_nmos[ids]*1000
let dm = (@n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vdss])*1000
echo "i_dac_c15_ma = $&i15"
echo "dac_margin_mv = $&dm"
let q = (@n.xdut.xcore.xdac.xp0.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xp0.nsg13_lv_pmos[vdss])*1000
echo "margin_dac_p0_c15_mv = $&q"
let q = (@n.xdut.xcore.xdac.xpb0.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb0.nsg13_lv_pmos[vdss])*1000
echo "margin_dac_pb0_c15_mv = $&q"
let q = (@n.xdut.xcore.xdac.xpb1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb1.nsg13_lv_pmos[vdss])*1000
echo "margin_dac_pb1_c15_mv = $&q"
let q = (@n.xdut.xcore.xdac.xpb2.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb2.nsg13_lv_pmos[vdss])*1000
echo "margin_dac_pb2_c15_mv = $&q"
let q = (@n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vds] - @n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos[vdss])*1000
echo "margin_dac_pb3_c15_mv = $&q"
* C(OD) of the DAC alone at codes 15 (now), 0, 7, 8
alter Vod3 ac = 1
ac lin 1 6e9 6e9
let c15 = abs(imag(i(vod3)))/(2*pi*6e9)*1e15
echo "cod_c15_ff = $&c15"
alterparam code=0
reset
alter Vod3 ac = 1
ac lin 1 6e9 6e9
let c0 = abs(imag(i(vod3)))/(2*pi*6e9)*1e15
echo "cod_c0_ff = $&c0"
alterparam code=7
reset
alter Vod3 ac = 1
ac lin 1 6e9 6e9
let c7 = abs(imag(i(vod3)))/(2*pi*6e9)*1e15
echo "cod_c7_ff = $&c7"
alterparam code=8
reset
alter Vod3 ac = 1
ac lin 1 6e9 6e9
let c8 = abs(imag(i(vod3)))/(2*pi*6e9)*1e15
echo "cod_c8_ff = $&c8"
* C_X at mid-code: 1 A injected at X, the source port off
alter Vod3 ac = 0
alter Vin ac = 0
alter Ixi ac = 1
ac lin 1 6e9 6e9
let cx6 = imag(1/v(xb))/(2*pi*6e9)*1e15
echo "cx_6g_ff = $&cx6"
ac lin 1 10.6e9 10.6e9
let cx106 = imag(1/v(xb))/(2*pi*10.6e9)*1e15
echo "cx_10g6_ff = $&cx106"
* C_Y and G_Y at mid-code: the output stage's input (Y) driven by 1 V, X's side (L_x) apart
alter Ixi ac = 0
alter Vy2 ac = 1
ac lin 1 6e9 6e9
let cy6 = abs(imag(i(vy2)))/(2*pi*6e9)*1e15
let gy6 = abs(real(i(vy2)))*1e3
echo "cy_6g_ff = $&cy6"
echo "gy_6g_ms = $&gy6"
ac lin 1 10.6e9 10.6e9
let cy106 = abs(imag(i(vy2)))/(2*pi*10.6e9)*1e15
let gy106 = abs(real(i(vy2)))*1e3
echo "cy_10g6_ff = $&cy106"
echo "gy_10g6_ms = $&gy106"
alter Vy2 ac = 0
* Re{Zin} at M1's gate, 6 GHz, Ls as drawn and at -15% / +15%
alter Ixi ac = 0
alter Vgd ac = 1
ac lin 1 6e9 6e9
let z0 = real(v(gb)/(-i(vgd)))
echo "re_zin_6g_ohm = $&z0"
alterparam lsv=0.4675n
reset
alter Vin ac = 0
alter Vgd ac = 1
ac lin 1 6e9 6e9
let z1 = real(v(gb)/(-i(vgd)))
echo "re_zin_6g_ls85_ohm = $&z1"
alterparam lsv=0.6325n
reset
alter Vin ac = 0
alter Vgd ac = 1
ac lin 1 6e9 6e9
let z2 = real(v(gb)/(-i(vgd)))
echo "re_zin_6g_ls115_ohm = $&z2"
.endc
.end
