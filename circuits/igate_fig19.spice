* igate_fig19: added induced gate noise of M1, the resistor-onto-capacitor noise model of "An
* Ultrawideband CMOS Low-Noise Amplifier for 3.1-10.6-GHz Wireless Receivers" (Bevilacqua and
* Niknejad), section V and Fig. 19: the thermal noise voltage of Rn, imposed on Cn, gives a noise
* current rising as w^2, fed between M1's gate and source.
*   i^2 = 4kT * Rn * w^2 * Cn^2 = 4kT * ddelta * w^2 * Cgs^2 / (5 gd0)   with Cn = Cgs, Rn = ddelta/(5 gd0)
* Why it is here: the igate bench (benches/igate.sp, signoff sim ... igate --corner tt) reads the kit
* PSP model's own induced gate noise of M1 as delta = 0.69 at 3, 6 and 10 GHz (it does rise as
* f^2), below the 1.3 to 4 that the architecture's check asks for. This adds ddelta = 0.645, so
* that delta = 1.33 (the long-channel 4/3). Values from that run at tt on the first cut's 24-cell
* M1: Cgs = 273 fF (source side), gd0 = 84.4 mS; scaled below to the 18-cell M1. As in the paper,
* the added noise is uncorrelated with the drain noise.
* A noise model, not a drawn device: it has no signal path (node a carries only Rn's noise, so
* S-parameters and operating points are unchanged) and sits at the top level beside the core,
* between its ports G and S. Every NF figure with it says "with added gate noise".
* Ports: G (M1's gate), S (M1's source).
.subckt igate_fig19 G S
.param ddelta=0.645 cgs=205f gd0=63.3m
* cgs and gd0 scaled by 18/24 from the 24-cell M1's tt figures (273 fF, 84.4 mS; igate bench) to
* the revision's 18-cell M1 (circuits/lna_in.spice): both scale with the gate width at the same
* bias. The per-corner values are to be re-derived from the igate bench at each corner.
Rn  a S {ddelta/(5*gd0)}   $ 2.04 ohm: its 4kT*Rn is the noise voltage that Cn turns into current
E1  b S a S 1              $ unit buffer: Rn's open-circuit noise onto Cn, no load on Rn
Cn  b c {cgs}              $ Cn = M1's Cgs (205 fF at tt, scaled): current = jw*Cn*vn, rising as f^2 in power
Vn  c S 0                  $ senses Cn's current
F1  S G Vn 1               $ feeds that current between M1's source and gate
.ends igate_fig19
