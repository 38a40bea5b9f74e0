* startup : ring start-up after the supply ramp, four scenarios

* ==============================================================================
* startup.sp : ring start-up in three ramp orders and from the latched state
* ==============================================================================

* Every scenario is its own copy of the IP with its own supplies, so one
* transient covers them all. Ramps take 20 ns, and en rises 30 ns after the
* later ramp, once the settle divider has brought vg and vb together.
* Scenario s4 starts with both supplies up and every stage latched with its
* two outputs equal, so only the start kick can launch it.

* ------------------------------------------------------------------------------
* Scenario timing
* ------------------------------------------------------------------------------

* Start-up is judged at 10% and 90% of the supply, so ngspice's default
* reltol is enough here.
.options reltol=1e-3

.param ramp = 20n
.param gap  = 10n
.param late = {ramp + gap}

* ------------------------------------------------------------------------------
* s1: vdda first
* ------------------------------------------------------------------------------

vs1dd   s1_vdda  0  pwl(0 0 {ramp} {vdd})
rs1dd   s1_vdda  s1_vddip  0.5
vs1rl   s1_rail  0  pwl(0 0 {late} 0 {late + ramp} {vrail})
rs1rl   s1_rail  s1_railip  1
.param s1_end = {late + ramp}
vs1en   s1_esrc  0  pwl(0 0 {s1_end + 30n} 0 {s1_end + 31n} {vdd})
rs1en   s1_esrc  s1_en  1k
vs1ck   s1_csrc  0  pulse(0 {vdd} {s1_end} 50p 50p 2.45n 5n)
rs1ck   s1_csrc  s1_clk  50
vs1rf   s1_fsrc  0  pwl(0 0 {ramp} {vdd})
is1rf   s1_fsrc  s1_iref  10u
rs1rp   s1_fsrc  s1_iref  10meg
xs1     s1_railip  s1_iref  s1_clk  s1_en
+        s1_ph0 s1_ph1 s1_ph2 s1_ph3 s1_ph4 s1_ph5 s1_ph6 s1_ph7 s1_ph8 s1_ph9 s1_ph10 s1_ph11 s1_ph12 s1_ph13 s1_ph14 s1_ph15
+        s1_vddip  0  liaripple

* ------------------------------------------------------------------------------
* s2: rail first
* ------------------------------------------------------------------------------

vs2dd   s2_vdda  0  pwl(0 0 {late} 0 {late + ramp} {vdd})
rs2dd   s2_vdda  s2_vddip  0.5
vs2rl   s2_rail  0  pwl(0 0 {ramp} {vrail})
rs2rl   s2_rail  s2_railip  1
.param s2_end = {late + ramp}
vs2en   s2_esrc  0  pwl(0 0 {s2_end + 30n} 0 {s2_end + 31n} {vdd})
rs2en   s2_esrc  s2_en  1k
vs2ck   s2_csrc  0  pulse(0 {vdd} {s2_end} 50p 50p 2.45n 5n)
rs2ck   s2_csrc  s2_clk  50
vs2rf   s2_fsrc  0  pwl(0 0 {late} 0 {late + ramp} {vdd})
is2rf   s2_fsrc  s2_iref  10u
rs2rp   s2_fsrc  s2_iref  10meg
xs2     s2_railip  s2_iref  s2_clk  s2_en
+        s2_ph0 s2_ph1 s2_ph2 s2_ph3 s2_ph4 s2_ph5 s2_ph6 s2_ph7 s2_ph8 s2_ph9 s2_ph10 s2_ph11 s2_ph12 s2_ph13 s2_ph14 s2_ph15
+        s2_vddip  0  liaripple

* ------------------------------------------------------------------------------
* s3: together
* ------------------------------------------------------------------------------

vs3dd   s3_vdda  0  pwl(0 0 {ramp} {vdd})
rs3dd   s3_vdda  s3_vddip  0.5
vs3rl   s3_rail  0  pwl(0 0 {ramp} {vrail})
rs3rl   s3_rail  s3_railip  1
.param s3_end = {ramp}
vs3en   s3_esrc  0  pwl(0 0 {s3_end + 30n} 0 {s3_end + 31n} {vdd})
rs3en   s3_esrc  s3_en  1k
vs3ck   s3_csrc  0  pulse(0 {vdd} {s3_end} 50p 50p 2.45n 5n)
rs3ck   s3_csrc  s3_clk  50
vs3rf   s3_fsrc  0  pwl(0 0 {ramp} {vdd})
is3rf   s3_fsrc  s3_iref  10u
rs3rp   s3_fsrc  s3_iref  10meg
xs3     s3_railip  s3_iref  s3_clk  s3_en
+        s3_ph0 s3_ph1 s3_ph2 s3_ph3 s3_ph4 s3_ph5 s3_ph6 s3_ph7 s3_ph8 s3_ph9 s3_ph10 s3_ph11 s3_ph12 s3_ph13 s3_ph14 s3_ph15
+        s3_vddip  0  liaripple

* ------------------------------------------------------------------------------
* s4: supplies up, every stage latched
* ------------------------------------------------------------------------------

vs4dd   s4_vdda  0  {vdd}
rs4dd   s4_vdda  s4_vddip  0.5
vs4rl   s4_rail  0  {vrail}
rs4rl   s4_rail  s4_railip  1
vs4en   s4_esrc  0  pwl(0 0 5n 0 6n {vdd})
rs4en   s4_esrc  s4_en  1k
vs4ck   s4_csrc  0  pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rs4ck   s4_csrc  s4_clk  50
vs4rf   s4_fsrc  0  {vdd}
is4rf   s4_fsrc  s4_iref  10u
rs4rp   s4_fsrc  s4_iref  10meg
xs4     s4_railip  s4_iref  s4_clk  s4_en
+        s4_ph0 s4_ph1 s4_ph2 s4_ph3 s4_ph4 s4_ph5 s4_ph6 s4_ph7 s4_ph8 s4_ph9 s4_ph10 s4_ph11 s4_ph12 s4_ph13 s4_ph14 s4_ph15
+        s4_vddip  0  liaripple

* Latched pattern: both outputs of every stage equal, alternating along the
* loop, released at the start of the transient.
.ic v(xs4.p0)=0 v(xs4.p1)={vdd} v(xs4.p2)=0 v(xs4.p3)={vdd} v(xs4.p4)=0 v(xs4.p5)={vdd} v(xs4.p6)=0 v(xs4.p7)={vdd}
+   v(xs4.p8)=0 v(xs4.p9)={vdd} v(xs4.p10)=0 v(xs4.p11)={vdd} v(xs4.p12)=0 v(xs4.p13)={vdd} v(xs4.p14)=0 v(xs4.p15)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.include cells/liaripple.spice
.include cells/sampler_bank.spice

.control
set wr_singlescale
set wr_vecnames
save s1_vdda s1_rail s2_vdda s2_rail s3_vdda s3_rail s4_vdda s4_rail
save xs1.p0 xs1.p1 xs1.p2 xs1.p3 xs1.p4 xs1.p5 xs1.p6 xs1.p7 xs1.p8 xs1.p9 xs1.p10 xs1.p11 xs1.p12 xs1.p13 xs1.p14 xs1.p15
save xs2.p0 xs2.p1 xs2.p2 xs2.p3 xs2.p4 xs2.p5 xs2.p6 xs2.p7 xs2.p8 xs2.p9 xs2.p10 xs2.p11 xs2.p12 xs2.p13 xs2.p14 xs2.p15
save xs3.p0 xs3.p1 xs3.p2 xs3.p3 xs3.p4 xs3.p5 xs3.p6 xs3.p7 xs3.p8 xs3.p9 xs3.p10 xs3.p11 xs3.p12 xs3.p13 xs3.p14 xs3.p15
save xs4.p0 xs4.p1 xs4.p2 xs4.p3 xs4.p4 xs4.p5 xs4.p6 xs4.p7 xs4.p8 xs4.p9 xs4.p10 xs4.p11 xs4.p12 xs4.p13 xs4.p14 xs4.p15
tran 20p 200n
wrdata startup.txt s1_vdda s1_rail s2_vdda s2_rail s3_vdda s3_rail s4_vdda s4_rail
+ xs1.p0 xs1.p1 xs1.p2 xs1.p3 xs1.p4 xs1.p5 xs1.p6 xs1.p7 xs1.p8 xs1.p9 xs1.p10 xs1.p11 xs1.p12 xs1.p13 xs1.p14 xs1.p15
+ xs2.p0 xs2.p1 xs2.p2 xs2.p3 xs2.p4 xs2.p5 xs2.p6 xs2.p7 xs2.p8 xs2.p9 xs2.p10 xs2.p11 xs2.p12 xs2.p13 xs2.p14 xs2.p15
+ xs3.p0 xs3.p1 xs3.p2 xs3.p3 xs3.p4 xs3.p5 xs3.p6 xs3.p7 xs3.p8 xs3.p9 xs3.p10 xs3.p11 xs3.p12 xs3.p13 xs3.p14 xs3.p15
+ xs4.p0 xs4.p1 xs4.p2 xs4.p3 xs4.p4 xs4.p5 xs4.p6 xs4.p7 xs4.p8 xs4.p9 xs4.p10 xs4.p11 xs4.p12 xs4.p13 xs4.p14 xs4.p15
.endc

.end
