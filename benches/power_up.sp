* power_up : gate settling after en, three ramp orders

* ==============================================================================
* power_up.sp : vg - vb before and after en rises
* ==============================================================================

* The input network, loaded by the transconductor, the bias tree and the
* ring's masters as in the input bench, in the three ramp orders of the
* startup bench. Ramps take 20 ns and en rises 30 ns after the later one.
* The ring and the samplers play no part in vg and vb, so they are left out
* and the run can reach the slow corner's settling.

.param ramp = 20n
.param gap  = 10n
.param late = {ramp + gap}
.param hold = 30n
.param release = {late + ramp + hold}
.csparam release = {release}

* ------------------------------------------------------------------------------
* Scenario supplies
* ------------------------------------------------------------------------------

* s1: vdda first
vs1dd   s1_vsrc  0  pwl(0 0 {ramp} {vdd})
vs1rl   s1_rsrc  0  pwl(0 0 {late} 0 {late + ramp} {vrail})
vs1rf   s1_fsrc  0  pwl(0 0 {ramp} {vdd})

* s2: rail first
vs2dd   s2_vsrc  0  pwl(0 0 {late} 0 {late + ramp} {vdd})
vs2rl   s2_rsrc  0  pwl(0 0 {ramp} {vrail})
vs2rf   s2_fsrc  0  pwl(0 0 {late} 0 {late + ramp} {vdd})

* s3: together, en released at the same instant as in s1 and s2
vs3dd   s3_vsrc  0  pwl(0 0 {late} 0 {late + ramp} {vdd})
vs3rl   s3_rsrc  0  pwl(0 0 {late} 0 {late + ramp} {vrail})
vs3rf   s3_fsrc  0  pwl(0 0 {late} 0 {late + ramp} {vdd})

ven     en_src  0  pwl(0 0 {release} 0 {release + 1n} {vdd})

* ------------------------------------------------------------------------------
* Network under test, one copy a scenario
* ------------------------------------------------------------------------------

.subckt settle_case vsrc rsrc fsrc en_src vg vb
rdd     vsrc  vdda  0.5
cdd     vdda  0     1n
rrail   rsrc  rail  1
ren     en_src  en  1k
iref    fsrc  iref  10u
rref    fsrc  iref  10meg
xinput  rail  vg  vb  en  vdda  0  ripple_input
xgm     vg  vb  isum  vcas  ictl  vdda  0  transconductor
xbias   iref  isum  vcas  ifloor  vdda  0  bias_tree
xmaster ictl  ifloor  vp  vdda  0  ring_bias
xwg     vg    0  cparasitic  c=5f
xwb     vb    0  cparasitic  c=5f
xwc     ictl  0  cparasitic  c=5f
.ends settle_case

xs1  s1_vsrc  s1_rsrc  s1_fsrc  en_src  s1_vg  s1_vb  settle_case
xs2  s2_vsrc  s2_rsrc  s2_fsrc  en_src  s2_vg  s2_vb  settle_case
xs3  s3_vsrc  s3_rsrc  s3_fsrc  en_src  s3_vg  s3_vb  settle_case

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Figures in mV and us, for each scenario. vb_step_mv is the largest move of
* vb within 1 us of en, and settle_1mv_us the time from en to the last
* crossing of |vg - vb| through 1 mV, which holds only where at_400us_mv is
* under 1 mV.
.control
save s1_vg s1_vb s2_vg s2_vb s3_vg s3_vb
tran 1n 400u 0 100n
let t_before = release - 1n
let t_after = release + 1u

* s1
let d_s1 = 1000 * (s1_vg - s1_vb)
let a_s1 = abs(d_s1)
meas tran before_s1 find d_s1 at=$&t_before
meas tran vb0_s1 find s1_vb at=$&t_before
let e_s1 = abs(s1_vb - vb0_s1)
meas tran vb1_s1 max e_s1 from=$&release to=$&t_after
meas tran peak_s1 max a_s1 from=$&release to=400u
meas tran last_s1 find a_s1 at=400u
meas tran settle_s1 when a_s1=1 cross=last td=$&release
let step_s1 = 1000 * vb1_s1
let settle_us_s1 = (settle_s1 - release) * 1e6
echo "before_release_mv_s1 = $&before_s1"
echo "vb_step_mv_s1 = $&step_s1"
echo "peak_after_release_mv_s1 = $&peak_s1"
echo "at_400us_mv_s1 = $&last_s1"
echo "settle_1mv_us_s1 = $&settle_us_s1"

* s2
let d_s2 = 1000 * (s2_vg - s2_vb)
let a_s2 = abs(d_s2)
meas tran before_s2 find d_s2 at=$&t_before
meas tran vb0_s2 find s2_vb at=$&t_before
let e_s2 = abs(s2_vb - vb0_s2)
meas tran vb1_s2 max e_s2 from=$&release to=$&t_after
meas tran peak_s2 max a_s2 from=$&release to=400u
meas tran last_s2 find a_s2 at=400u
meas tran settle_s2 when a_s2=1 cross=last td=$&release
let step_s2 = 1000 * vb1_s2
let settle_us_s2 = (settle_s2 - release) * 1e6
echo "before_release_mv_s2 = $&before_s2"
echo "vb_step_mv_s2 = $&step_s2"
echo "peak_after_release_mv_s2 = $&peak_s2"
echo "at_400us_mv_s2 = $&last_s2"
echo "settle_1mv_us_s2 = $&settle_us_s2"

* s3
let d_s3 = 1000 * (s3_vg - s3_vb)
let a_s3 = abs(d_s3)
meas tran before_s3 find d_s3 at=$&t_before
meas tran vb0_s3 find s3_vb at=$&t_before
let e_s3 = abs(s3_vb - vb0_s3)
meas tran vb1_s3 max e_s3 from=$&release to=$&t_after
meas tran peak_s3 max a_s3 from=$&release to=400u
meas tran last_s3 find a_s3 at=400u
meas tran settle_s3 when a_s3=1 cross=last td=$&release
let step_s3 = 1000 * vb1_s3
let settle_us_s3 = (settle_s3 - release) * 1e6
echo "before_release_mv_s3 = $&before_s3"
echo "vb_step_mv_s3 = $&step_s3"
echo "peak_after_release_mv_s3 = $&peak_s3"
echo "at_400us_mv_s3 = $&last_s3"
echo "settle_1mv_us_s3 = $&settle_us_s3"
.endc

.end
