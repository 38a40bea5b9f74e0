* tuning : ring frequency against the rail, through the input network

* ==============================================================================
* tuning.sp : tuning curve of input network, transconductor, bias tree and ring
* ==============================================================================

* The rail steps through a staircase about its DC level, and the input network
* carries each step to the gate as the converter sees it. The measurement
* finds the levels in the record of the rail source, reads the frequency of p0
* over the settled part of each level, and takes the gate's own vg - vb there
* as the input, so the network's slow droop (14.7 us) does not bias the fit.

* The record is read at 10% of a ring period, so ngspice's default reltol is
* enough here. At the slow corner the operating point with the drawn core did
* not converge by gmin or source stepping. A shunt of 10 GOhm on every node
* (120 pA at the supply, against microamperes in every branch) lets it
* converge.
.options reltol=1e-3 rshunt=1e10

* ------------------------------------------------------------------------------
* Staircase, offset from vrail and dwell of each level
* ------------------------------------------------------------------------------

* Each level runs for at least three ring periods after its settling, so the
* slow levels run longest. The first level also holds the start kick at 5 ns,
* and the run ends 260 ns after t8.
.param t1 = 100n
.param t2 = {t1 + 60n}
.param t3 = {t2 + 90n}
.param t4 = {t3 + 60n}
.param t5 = {t4 + 110n}
.param t6 = {t5 + 60n}
.param t7 = {t6 + 200n}
.param t8 = {t7 + 50n}
.param edge = 1n

* ------------------------------------------------------------------------------
* Supplies, one meter per block
* ------------------------------------------------------------------------------

vdd    vsup   0      {vdd}
rdd    vsup   vdda   0.5
vmi    vdda   vdd_i  0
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

vrl    rail_src 0 pwl(0 {vrail}
+      {t1} {vrail}          {t1 + edge} {vrail - 0.02}
+      {t2} {vrail - 0.02}   {t2 + edge} {vrail + 0.02}
+      {t3} {vrail + 0.02}   {t3 + edge} {vrail - 0.04}
+      {t4} {vrail - 0.04}   {t4 + edge} {vrail + 0.04}
+      {t5} {vrail + 0.04}   {t5 + edge} {vrail - 0.08}
+      {t6} {vrail - 0.08}   {t6 + edge} {vrail + 0.08}
+      {t7} {vrail + 0.08}   {t7 + edge} {vrail - 0.30}
+      {t8} {vrail - 0.30}   {t8 + edge} {vrail + 0.30})
rrl    rail_src rail 1

ven    esrc   0      pwl(0 0 5n 0 5.2n {vdd})
ren    esrc   en     1k

vck    csrc   0      pulse(0 {vdd} 10n 50p 50p 2.45n 5n)
rck    csrc   clk    50

* ------------------------------------------------------------------------------
* Device under test, with the top netlist's wire loads
* ------------------------------------------------------------------------------

xinput rail vg vb en vdd_i 0 ripple_input
xgm    vg vb isum vcas ictl vdd_g 0 transconductor
xbias  iref isum vcas ifloor vdd_b 0 bias_tree
xring  ictl ifloor en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd_r 0 ring

xwg    vg     0 cparasitic c=5f
xwv    vb     0 cparasitic c=5f
xws    isum   0 cparasitic c=10f
xwk    vcas   0 cparasitic c=5f
xwc    ictl   0 cparasitic c=10f
xwf    ifloor 0 cparasitic c=10f

xbank  p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 clk
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdda 0 sampler_bank

.include cells/sampler_bank.spice

* ------------------------------------------------------------------------------
* Staircase run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(p0) v(vdda) v(vg) v(vb) v(rail_src) i(vmb) i(vmg) i(vmr)
tran 20p 990n
wrdata tuning.txt v(p0) v(vdda) v(vg) v(vb) v(rail_src) i(vmb) i(vmg) i(vmr)
.endc

.end
