* model tuning : ring frequency and phase spacing against the gate

* ==============================================================================
* tuning.sp : tuning curve and stage spacing for the model's parameters
* ==============================================================================

* The rail carries the test tone, 60 mVpp at 2.34375 MHz, for one tone period
* after 100 ns of settling, and the input network carries it to the gate as
* in the SNDR deck. The measurement fits the ring's phase, read where each
* buffered phase b(k+8) rises through b(k) (the instant at which sampler k
* decides), with the tone's first three harmonics. This gives the tuning
* curve at the tone, its lag, and the stages' systematic delay deviations.

* The ring is loaded by the sampler bank's phase buffers alone, because the
* whole clocked bank made the run 2.4 times longer. At tt the bank lowered
* the frequency by 0.4% and k1 by 0.7% against this load (a run of rail
* steps).

.options reltol=1e-3 rshunt=1e10

.param fclk  = 200meg
.param ftone = {3 * fclk / 256}
.param tone  = 30m

* ------------------------------------------------------------------------------
* Supplies and stimuli
* ------------------------------------------------------------------------------

vdd    vsup   0      {vdd}
rdd    vsup   vdda   0.5

vrf    fsrc   0      {vdd}
irf    fsrc   iref   10u
rrf    fsrc   iref   100meg

vrl    rail_src 0 sin({vrail} {tone} {ftone})
rrl    rail_src rail 1

ven    esrc   0      {vdd}
ren    esrc   en     1k


* ------------------------------------------------------------------------------
* Core, the top netlist's wire loads and the phase buffers
* ------------------------------------------------------------------------------

xinput rail vg vb en vdda 0 ripple_input
xgm    vg vb isum vcas ictl vdda 0 transconductor
xbias  iref isum vcas ifloor vdda 0 bias_tree
* Started from the operating point with en high, as the SNDR deck is, so
* that the gate sits at the converter's own DC point. With en rising after
* the operating point, the input network's switch left the gate 18 mV low,
* and that offset decays with the network's 14.7 us.
.ic v(p0)=0 v(p8)={vdd}

xring  ictl ifloor en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda 0 ring

xwg    vg     0 cparasitic c=5f
xwv    vb     0 cparasitic c=5f
xws    isum   0 cparasitic c=10f
xwk    vcas   0 cparasitic c=5f
xwc    ictl   0 cparasitic c=10f
xwf    ifloor 0 cparasitic c=10f

xb0    p0   b0   vdda 0 sampler_inverter
xb1    p1   b1   vdda 0 sampler_inverter
xb2    p2   b2   vdda 0 sampler_inverter
xb3    p3   b3   vdda 0 sampler_inverter
xb4    p4   b4   vdda 0 sampler_inverter
xb5    p5   b5   vdda 0 sampler_inverter
xb6    p6   b6   vdda 0 sampler_inverter
xb7    p7   b7   vdda 0 sampler_inverter
xb8    p8   b8   vdda 0 sampler_inverter
xb9    p9   b9   vdda 0 sampler_inverter
xb10   p10  b10  vdda 0 sampler_inverter
xb11   p11  b11  vdda 0 sampler_inverter
xb12   p12  b12  vdda 0 sampler_inverter
xb13   p13  b13  vdda 0 sampler_inverter
xb14   p14  b14  vdda 0 sampler_inverter
xb15   p15  b15  vdda 0 sampler_inverter

.include cells/sampler_bank.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(p0) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)
+    v(b12) v(b13) v(b14) v(b15) v(vdda) v(vg) v(vb) v(rail_src)
* 100 ns of settling, one tone period (426.67 ns) and 5 ns
tran 20p 532n
wrdata model_tuning.txt v(p0) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9)
+      v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(vdda) v(vg) v(vb) v(rail_src)
.endc

.end
