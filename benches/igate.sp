* igate: short-circuit induced gate noise of Brivane's M1 against 4kT*delta*w^2*Cgs^2/(5*gd0)
* M1 as in circuits/lna_in.spice (XM1: w=18u l=0.13u ng=10 m=24 rfmode=1) at its bias: gate at
* VB1 from the bias block (IREF 50 uA, replica at 1/24), drain held by a DC source at M1's
* operating Vds (0.30 V: AC short), source on ground (Ls removed: short-circuit noise).
* The gate current is read across a noiseless 0.01 ohm sense resistor (output v(G,GB)/0.01).
* MRF is M1 as drawn (rfmode=1): its gate resistance rg (RGO/24 + fingers, about 1.9 ohm) adds
* 4kT*rg*w^2*Cgg^2, also rising as f^2; MCH is the same device with rfmode=0 (no rg), so its
* gate noise is the channel's induced gate noise alone: delta is taken from MCH.
* gd0: channel conductance at Vds = 0 at the same Vgs (MG0). Cgs: source-side gate capacitance,
* Im(i_s)/w with the gate driven (MCS). kT from the device's own temperature (op variable tk).
* bias and the models are supplied by signoff (bias is a listed cell); by hand, prepend a corner
* header and .include circuits/bias.spice.
.param vds1=0.30
VDD VDD 0 {vdd}
IREF VDD IREF 50u
Xb IREF VB1 VCAS VBP VDD 0 bias
* Gate bias through a noiseless 1 kohm onto GB, held at AC ground by 1 F (ideal, bench only) so
* that the bias block's own noise does not reach the gate; then the sense resistor to the gate.
RFEED VB1 GB 1k noisy=0
CGB GB 0 1
RSEN GB G 0.01 noisy=0
RSENC GB GC 0.01 noisy=0
* .noise needs an input source; its gain is not used (a dummy)
VIN NIN 0 dc 0 ac 1
RIN NIN 0 1k noisy=0
VD1 D1 0 {vds1}
XMRF D1 G  0 0 sg13_lv_nmos w=18u l=0.13u ng=10 m=24 rfmode=1
VD2 D2 0 {vds1}
XMCH D2 GC 0 0 sg13_lv_nmos w=18u l=0.13u ng=10 m=24 rfmode=0
* The same device with the added Fig. 19 gate noise (circuits/igate_fig19.spice) between its gate
* and source: its delta is printed as igate_delta_6g_fig19 (the top-up reaches 1.33 at tt).
RSENF GB GF 0.01 noisy=0
VD5 D5 0 {vds1}
XMCF D5 GF 0 0 sg13_lv_nmos w=18u l=0.13u ng=10 m=24 rfmode=0
XIGF GF 0 igate_fig19
* M1 drawn as ONE rfmode=1 instance of the same width (design review R2): its rg carries the whole
* RGO = 40 ohm; printed as igate_rg_one beside the chosen form's igate_rg.
VD6 D6 0 {vds1}
XMONE D6 GB 0 0 sg13_lv_nmos w=432u l=0.13u ng=240 m=1 rfmode=1
* gd0 at the same Vgs, Vds = 0
VD3 D3 0 0
XMG0 D3 VB1 0 0 sg13_lv_nmos w=18u l=0.13u ng=10 m=24 rfmode=0
* Cgs: gate driven by AC, source current through VS4
VG4 G4 GB dc 0 ac 0
VD4 D4 0 {vds1}
VS4 S4 0 0
XMCS D4 G4 S4 0 sg13_lv_nmos w=18u l=0.13u ng=10 m=24 rfmode=0
.control
set num_threads=1
op
let tk = @n.xmch.nsg13_lv_nmos[tk]
let gd0 = @n.xmg0.nsg13_lv_nmos[gds]
let id1 = @n.xmch.nsg13_lv_nmos[ids]
let vgs1 = @n.xmch.nsg13_lv_nmos[vgs]
let rg1 = @n.xmrf.nsg13_lv_nmos[rg]
let rgone = @n.xmone.nsg13_lv_nmos[rg]
let gm1 = @n.xmch.nsg13_lv_nmos[gm]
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
noise v(GF,GB) VIN lin 8 3e9 10e9
let kt4 = 4*1.380649e-23*op1.tk
let w = 2*pi*noise1.frequency
let sch = (noise1.onoise_spectrum/0.01)^2
let srf = (noise3.onoise_spectrum/0.01)^2
let sref = kt4*w^2*ac1.cgs^2/(5*op1.gd0)
let dl = sch/sref
let igate_delta_3g = dl[0]
let igate_delta_6g = dl[3]
let igate_delta_10g = dl[7]
let igate_f2_ratio = (sch[7]/sch[0])/((10/3)^2)
let sfg = (noise5.onoise_spectrum/0.01)^2
let dlf = sfg/sref
let igate_delta_6g_fig19 = dlf[3]
let igate_s6g = sch[3]
let igate_s6g_rf = srf[3]
let igate_rg_share_6g = (srf[3]-sch[3])/(kt4*op1.rg1*w[3]^2*ac1.cgg^2)
let igate_id_ma = op1.id1*1e3
let igate_vgs = op1.vgs1
let igate_gd0 = op1.gd0
let igate_gm = op1.gm1
let igate_cgs_ff = ac1.cgs*1e15
let igate_cgg_ff = ac1.cgg*1e15
let igate_rg = op1.rg1
echo "igate_id_ma = $&igate_id_ma"
echo "igate_vgs = $&igate_vgs"
echo "igate_gm = $&igate_gm"
echo "igate_gd0 = $&igate_gd0"
echo "igate_cgs_ff = $&igate_cgs_ff"
echo "igate_cgg_ff = $&igate_cgg_ff"
echo "igate_rg = $&igate_rg"
let igate_rg_one = op1.rgone
echo "igate_rg_one = $&igate_rg_one"
echo "igate_s6g = $&igate_s6g"
echo "igate_s6g_rf = $&igate_s6g_rf"
echo "igate_rg_share_6g = $&igate_rg_share_6g"
echo "igate_delta_3g = $&igate_delta_3g"
echo "igate_delta_6g = $&igate_delta_6g"
echo "igate_delta_10g = $&igate_delta_10g"
echo "igate_f2_ratio = $&igate_f2_ratio"
echo "igate_delta_6g_fig19 = $&igate_delta_6g_fig19"
.endc
.end
