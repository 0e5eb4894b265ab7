igate: induced gate noise of Brivane's M1 against 4kT*delta*w^2*Cgs^2/(5*gd0), at the corner
* The architecture's check (section "Induced gate noise"): the kit's lv MOS (PSP 103.6) carries
* induced gate noise if M1's short-circuit gate noise current rises as f^2 with delta in 1.3 to 4,
* delta referred to the intrinsic gate-source capacitance at the bias point (the model's own
* operating-point cgs, overlaps excluded), read at this corner with this corner's gd0 and kT.
* The first cut referred it to Im(i_s)/w at the source (overlaps included, about 1.8 x the
* intrinsic Cgs), which read delta near 0.7: printed here as igate_delta_6g_src for comparison.
*
* M1 as in circuits/lna_in.spice (18 RF cells: w=18u l=0.13u ng=10 m=18 rfmode=1), at its bias:
* drain held by a DC source at M1's operating Vds (vds1, an AC short), source on ground (Ls
* removed: short-circuit noise), gate on VB1 through a noiseless feed held at AC ground by 1 F
* (bench only), the gate current read across a noiseless 0.01 ohm sense resistor.
* MCH is M1 with rfmode=0 (no gate resistance): its gate noise is the channel's induced gate noise
* alone, and delta is taken from it. MRF is M1 as drawn (rfmode=1): its rg adds 4kT*rg*w^2*Cgg^2,
* printed as igate_rg_share_6g (near 1 when the difference is rg's noise). MONE is M1 as one rfmode=1
* instance (design review R2): its rg carries the whole RGO = 40 ohm (igate_rg_one).
* gd0: channel conductance at Vds = 0 at the same Vgs (MG0). kT from the device's own temperature.
* Prints igate_present = 1 when delta at 3, 6 and 10 GHz lies in 1.3 to 4 and the spectrum rises
* as f^2 within 10 % (igate_f2_ratio = (S(10 GHz)/S(3 GHz)) / (10/3)^2), else 0.
.param vds1=0.30
* Gate bias: a copy of M1 (rfmode=0) held at Vds = vds1 and forced to M1's current id1 by an ideal
* loop (bench only): E7 raises the gate until the forced current flows; its gate voltage is VB1.
* id1 = 6.3 mA, M1's current at tt from the rf bench (i_m1_ma).
.param id1=6.3m
VDD VDD 0 {vdd}
I7 VDD D7 {id1}
XM7 D7 VB1 0 0 sg13_lv_nmos w=18u l=0.13u ng=10 m=18 rfmode=0
VR7 R7 0 {vds1}
E7 VB1 0 D7 R7 100
RFEED VB1 GB 1k noisy=0
CGB GB 0 1
RSEN GB G 0.01 noisy=0
RSENC GB GC 0.01 noisy=0
* .noise needs an input source; its gain is not used (a dummy)
VIN NIN 0 dc 0 ac 1
RIN NIN 0 1k noisy=0
VD1 D1 0 {vds1}
XMRF D1 G  0 0 sg13_lv_nmos w=18u l=0.13u ng=10 m=18 rfmode=1
VD2 D2 0 {vds1}
XMCH D2 GC 0 0 sg13_lv_nmos w=18u l=0.13u ng=10 m=18 rfmode=0
VD6 D6 0 {vds1}
XMONE D6 GB 0 0 sg13_lv_nmos w=324u l=0.13u ng=180 m=1 rfmode=1
* gd0 at the same Vgs, Vds = 0
VD3 D3 0 0
XMG0 D3 VB1 0 0 sg13_lv_nmos w=18u l=0.13u ng=10 m=18 rfmode=0
* Cgs at the source (first cut's reference): gate driven by AC, source current through VS4
VG4 G4 GB dc 0 ac 0
VD4 D4 0 {vds1}
VS4 S4 0 0
XMCS D4 G4 S4 0 sg13_lv_nmos w=18u l=0.13u ng=10 m=18 rfmode=0
.control
set num_threads=1
op
let tk = @n.xmch.nsg13_lv_nmos[tk]
let gd0 = @n.xmg0.nsg13_lv_nmos[gds]
let id1 = @n.xmch.nsg13_lv_nmos[ids]
let vgs1 = @n.xmch.nsg13_lv_nmos[vgs]
let cgsi = @n.xmch.nsg13_lv_nmos[cgs]
let rg1 = @n.xmrf.nsg13_lv_nmos[rg]
let rgone = @n.xmone.nsg13_lv_nmos[rg]
alter VIN ac = 0
alter VG4 ac = 1
ac lin 1 1e9 1e9
let cgs = abs(imag(i(VS4)))/(2*pi*1e9)
let cgg = abs(imag(i(VG4)))/(2*pi*1e9)
alter VIN ac = 1
alter VG4 ac = 0
* 3, 4, ... 10 GHz: index 0 = 3 GHz, 3 = 6 GHz, 7 = 10 GHz
noise v(GC,GB) VIN lin 8 3e9 10e9
noise v(G,GB) VIN lin 8 3e9 10e9
let kt4 = 4*1.380649e-23*op1.tk
let w = 2*pi*noise1.frequency
let sch = (noise1.onoise_spectrum/0.01)^2
let srf = (noise3.onoise_spectrum/0.01)^2
let dl = sch/(kt4*w^2*op1.cgsi^2/(5*op1.gd0))
let dls = sch/(kt4*w^2*ac1.cgs^2/(5*op1.gd0))
let igate_delta_3g = dl[0]
let igate_delta_6g = dl[3]
let igate_delta_10g = dl[7]
let igate_delta_6g_src = dls[3]
let igate_f2_ratio = (sch[7]/sch[0])/((10/3)^2)
let inrange = (dl[0] ge 1.3) and (dl[0] le 4) and (dl[3] ge 1.3) and (dl[3] le 4) and (dl[7] ge 1.3) and (dl[7] le 4)
let igate_present = inrange and (abs(igate_f2_ratio - 1) le 0.1)
let igate_rg_share_6g = (srf[3]-sch[3])/(kt4*op1.rg1*w[3]^2*ac1.cgg^2)
let igate_id_ma = op1.id1*1e3
let igate_vgs = op1.vgs1
let igate_gd0_ms = op1.gd0*1e3
let igate_cgs_int_ff = op1.cgsi*1e15
let igate_cgs_src_ff = ac1.cgs*1e15
let igate_cgg_ff = ac1.cgg*1e15
let igate_rg = op1.rg1
let igate_rg_one = op1.rgone
echo "igate_id_ma = $&igate_id_ma"
echo "igate_vgs = $&igate_vgs"
echo "igate_gd0_ms = $&igate_gd0_ms"
echo "igate_cgs_int_ff = $&igate_cgs_int_ff"
echo "igate_cgs_src_ff = $&igate_cgs_src_ff"
echo "igate_cgg_ff = $&igate_cgg_ff"
echo "igate_rg = $&igate_rg"
echo "igate_rg_one = $&igate_rg_one"
echo "igate_rg_share_6g = $&igate_rg_share_6g"
echo "igate_delta_3g = $&igate_delta_3g"
echo "igate_delta_6g = $&igate_delta_6g"
echo "igate_delta_10g = $&igate_delta_10g"
echo "igate_delta_6g_src = $&igate_delta_6g_src"
echo "igate_f2_ratio = $&igate_f2_ratio"
echo "igate_present = $&igate_present"
.endc
.end
