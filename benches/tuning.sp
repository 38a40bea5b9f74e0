* tuning : ring frequency against the transconductor input

* ==============================================================================
* tuning.sp : tuning curve of transconductor, bias tree and ring
* ==============================================================================

* Each point is its own transient from the operating point, with en rising at
* 5 ns. The deck writes p0 and the three block currents of every point into
* the run folder, and the measurement reads the period from those records.

.include cells/sampler_bank.spice

.param vdiff = 0

* ------------------------------------------------------------------------------
* Supplies, one meter per block
* ------------------------------------------------------------------------------

vdd    vsup   0      {vdd}
rdd    vsup   vdda   0.5
vmb    vdda   vdd_b  0
vmg    vdda   vdd_g  0
vmr    vdda   vdd_r  0

* ------------------------------------------------------------------------------
* Stimuli
* ------------------------------------------------------------------------------

* reference, Norton source
vrf    fsrc   0      {vdd}
irf    fsrc   iref   10u
rrf    fsrc   iref   100meg

* divider tap and gate, each through the divider's own source impedance
vbs    bsrc   0      {vdd/4}
rbs    bsrc   vb     20k
vgs    gsrc   0      {vdd/4 + vdiff}
rgs    gsrc   vg     20k

ven    esrc   0      pwl(0 0 5n 0 5.2n {vdd})
ren    esrc   en     1k

vck    csrc   0      pulse(0 {vdd} 10n 50p 50p 2.45n 5n)
rck    csrc   clk    50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xbias  iref ictl ifloor vdd_b 0 bias_tree
xgm    vg vb ictl vdd_g 0 transconductor
xring  ictl ifloor en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd_r 0 ring

xwc    ictl   0 cparasitic c=2f
xwf    ifloor 0 cparasitic c=2f
xwg    vg     0 cparasitic c=2f
xwv    vb     0 cparasitic c=2f

xbank  p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 clk
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdda 0 sampler_bank

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(p0) v(vdda) i(vmb) i(vmg) i(vmr)

alterparam vdiff = -0.04
reset
tran 20p 180n
wrdata tuning_m40.txt v(p0) v(vdda) i(vmb) i(vmg) i(vmr)

alterparam vdiff = -0.02
reset
tran 20p 180n
wrdata tuning_m20.txt v(p0) v(vdda) i(vmb) i(vmg) i(vmr)

alterparam vdiff = 0
reset
tran 20p 180n
wrdata tuning_0.txt v(p0) v(vdda) i(vmb) i(vmg) i(vmr)

alterparam vdiff = 0.02
reset
tran 20p 180n
wrdata tuning_p20.txt v(p0) v(vdda) i(vmb) i(vmg) i(vmr)

alterparam vdiff = 0.04
reset
tran 20p 180n
wrdata tuning_p40.txt v(p0) v(vdda) i(vmb) i(vmg) i(vmr)

* the floor alone runs near 25 MHz, so this point runs twice as long
alterparam vdiff = 0.3
reset
tran 20p 360n
wrdata tuning_p300.txt v(p0) v(vdda) i(vmb) i(vmg) i(vmr)
.endc

.end
