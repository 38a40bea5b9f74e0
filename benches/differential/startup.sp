* startup : both rings' start-up after the supply ramp, four scenarios

* ==============================================================================
* startup.sp : revision's start-up in three ramp orders and latched
* ==============================================================================

* Every scenario is its own copy of the IP with its own supplies, so one
* transient covers them all. Ramps take 20 ns, and en rises 30 ns after the
* later ramp, once the settle divider has brought vg and vb together.
* Scenario s4 starts with both supplies up and every stage latched with its
* two outputs equal, so only the start kick can launch it. In every scenario
* gnd returns to the bench's ground through 1 Ohm.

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
rs1gn   s1_gnd  0  1
xs1     s1_railip  s1_gnd  s1_iref  s1_clk  s1_en
+        s1_pha0 s1_pha1 s1_pha2 s1_pha3 s1_pha4 s1_pha5 s1_pha6 s1_pha7 s1_pha8 s1_pha9 s1_pha10 s1_pha11 s1_pha12 s1_pha13 s1_pha14 s1_pha15
+        s1_phb0 s1_phb1 s1_phb2 s1_phb3 s1_phb4 s1_phb5 s1_phb6 s1_phb7 s1_phb8 s1_phb9 s1_phb10 s1_phb11 s1_phb12 s1_phb13 s1_phb14 s1_phb15
+        s1_vddip  0  liaripple_diff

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
rs2gn   s2_gnd  0  1
xs2     s2_railip  s2_gnd  s2_iref  s2_clk  s2_en
+        s2_pha0 s2_pha1 s2_pha2 s2_pha3 s2_pha4 s2_pha5 s2_pha6 s2_pha7 s2_pha8 s2_pha9 s2_pha10 s2_pha11 s2_pha12 s2_pha13 s2_pha14 s2_pha15
+        s2_phb0 s2_phb1 s2_phb2 s2_phb3 s2_phb4 s2_phb5 s2_phb6 s2_phb7 s2_phb8 s2_phb9 s2_phb10 s2_phb11 s2_phb12 s2_phb13 s2_phb14 s2_phb15
+        s2_vddip  0  liaripple_diff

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
rs3gn   s3_gnd  0  1
xs3     s3_railip  s3_gnd  s3_iref  s3_clk  s3_en
+        s3_pha0 s3_pha1 s3_pha2 s3_pha3 s3_pha4 s3_pha5 s3_pha6 s3_pha7 s3_pha8 s3_pha9 s3_pha10 s3_pha11 s3_pha12 s3_pha13 s3_pha14 s3_pha15
+        s3_phb0 s3_phb1 s3_phb2 s3_phb3 s3_phb4 s3_phb5 s3_phb6 s3_phb7 s3_phb8 s3_phb9 s3_phb10 s3_phb11 s3_phb12 s3_phb13 s3_phb14 s3_phb15
+        s3_vddip  0  liaripple_diff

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
rs4gn   s4_gnd  0  1
xs4     s4_railip  s4_gnd  s4_iref  s4_clk  s4_en
+        s4_pha0 s4_pha1 s4_pha2 s4_pha3 s4_pha4 s4_pha5 s4_pha6 s4_pha7 s4_pha8 s4_pha9 s4_pha10 s4_pha11 s4_pha12 s4_pha13 s4_pha14 s4_pha15
+        s4_phb0 s4_phb1 s4_phb2 s4_phb3 s4_phb4 s4_phb5 s4_phb6 s4_phb7 s4_phb8 s4_phb9 s4_phb10 s4_phb11 s4_phb12 s4_phb13 s4_phb14 s4_phb15
+        s4_vddip  0  liaripple_diff

* Latched pattern: both outputs of every stage equal, alternating along the
* loop, released at the start of the transient.
.ic v(xs4.pa0)=0 v(xs4.pa1)={vdd} v(xs4.pa2)=0 v(xs4.pa3)={vdd} v(xs4.pa4)=0 v(xs4.pa5)={vdd} v(xs4.pa6)=0 v(xs4.pa7)={vdd} v(xs4.pa8)=0 v(xs4.pa9)={vdd} v(xs4.pa10)=0 v(xs4.pa11)={vdd} v(xs4.pa12)=0 v(xs4.pa13)={vdd} v(xs4.pa14)=0 v(xs4.pa15)={vdd}
+   v(xs4.pb0)=0 v(xs4.pb1)={vdd} v(xs4.pb2)=0 v(xs4.pb3)={vdd} v(xs4.pb4)=0 v(xs4.pb5)={vdd} v(xs4.pb6)=0 v(xs4.pb7)={vdd} v(xs4.pb8)=0 v(xs4.pb9)={vdd} v(xs4.pb10)=0 v(xs4.pb11)={vdd} v(xs4.pb12)=0 v(xs4.pb13)={vdd} v(xs4.pb14)=0 v(xs4.pb15)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.include cells/liaripple_diff.spice
.include cells/sampler_bank.spice

.control
set wr_singlescale
set wr_vecnames
save s1_vdda s1_rail s2_vdda s2_rail s3_vdda s3_rail s4_vdda s4_rail
save xs1.pa0 xs1.pa1 xs1.pa2 xs1.pa3 xs1.pa4 xs1.pa5 xs1.pa6 xs1.pa7 xs1.pa8 xs1.pa9 xs1.pa10 xs1.pa11 xs1.pa12 xs1.pa13 xs1.pa14 xs1.pa15 xs1.pb0 xs1.pb1 xs1.pb2 xs1.pb3 xs1.pb4 xs1.pb5 xs1.pb6 xs1.pb7 xs1.pb8 xs1.pb9 xs1.pb10 xs1.pb11 xs1.pb12 xs1.pb13 xs1.pb14 xs1.pb15
save xs2.pa0 xs2.pa1 xs2.pa2 xs2.pa3 xs2.pa4 xs2.pa5 xs2.pa6 xs2.pa7 xs2.pa8 xs2.pa9 xs2.pa10 xs2.pa11 xs2.pa12 xs2.pa13 xs2.pa14 xs2.pa15 xs2.pb0 xs2.pb1 xs2.pb2 xs2.pb3 xs2.pb4 xs2.pb5 xs2.pb6 xs2.pb7 xs2.pb8 xs2.pb9 xs2.pb10 xs2.pb11 xs2.pb12 xs2.pb13 xs2.pb14 xs2.pb15
save xs3.pa0 xs3.pa1 xs3.pa2 xs3.pa3 xs3.pa4 xs3.pa5 xs3.pa6 xs3.pa7 xs3.pa8 xs3.pa9 xs3.pa10 xs3.pa11 xs3.pa12 xs3.pa13 xs3.pa14 xs3.pa15 xs3.pb0 xs3.pb1 xs3.pb2 xs3.pb3 xs3.pb4 xs3.pb5 xs3.pb6 xs3.pb7 xs3.pb8 xs3.pb9 xs3.pb10 xs3.pb11 xs3.pb12 xs3.pb13 xs3.pb14 xs3.pb15
save xs4.pa0 xs4.pa1 xs4.pa2 xs4.pa3 xs4.pa4 xs4.pa5 xs4.pa6 xs4.pa7 xs4.pa8 xs4.pa9 xs4.pa10 xs4.pa11 xs4.pa12 xs4.pa13 xs4.pa14 xs4.pa15 xs4.pb0 xs4.pb1 xs4.pb2 xs4.pb3 xs4.pb4 xs4.pb5 xs4.pb6 xs4.pb7 xs4.pb8 xs4.pb9 xs4.pb10 xs4.pb11 xs4.pb12 xs4.pb13 xs4.pb14 xs4.pb15
tran 20p 200n
wrdata startup.txt s1_vdda s1_rail s2_vdda s2_rail s3_vdda s3_rail s4_vdda s4_rail
+ xs1.pa0 xs1.pa1 xs1.pa2 xs1.pa3 xs1.pa4 xs1.pa5 xs1.pa6 xs1.pa7 xs1.pa8 xs1.pa9 xs1.pa10 xs1.pa11 xs1.pa12 xs1.pa13 xs1.pa14 xs1.pa15 xs1.pb0 xs1.pb1 xs1.pb2 xs1.pb3 xs1.pb4 xs1.pb5 xs1.pb6 xs1.pb7 xs1.pb8 xs1.pb9 xs1.pb10 xs1.pb11 xs1.pb12 xs1.pb13 xs1.pb14 xs1.pb15
+ xs2.pa0 xs2.pa1 xs2.pa2 xs2.pa3 xs2.pa4 xs2.pa5 xs2.pa6 xs2.pa7 xs2.pa8 xs2.pa9 xs2.pa10 xs2.pa11 xs2.pa12 xs2.pa13 xs2.pa14 xs2.pa15 xs2.pb0 xs2.pb1 xs2.pb2 xs2.pb3 xs2.pb4 xs2.pb5 xs2.pb6 xs2.pb7 xs2.pb8 xs2.pb9 xs2.pb10 xs2.pb11 xs2.pb12 xs2.pb13 xs2.pb14 xs2.pb15
+ xs3.pa0 xs3.pa1 xs3.pa2 xs3.pa3 xs3.pa4 xs3.pa5 xs3.pa6 xs3.pa7 xs3.pa8 xs3.pa9 xs3.pa10 xs3.pa11 xs3.pa12 xs3.pa13 xs3.pa14 xs3.pa15 xs3.pb0 xs3.pb1 xs3.pb2 xs3.pb3 xs3.pb4 xs3.pb5 xs3.pb6 xs3.pb7 xs3.pb8 xs3.pb9 xs3.pb10 xs3.pb11 xs3.pb12 xs3.pb13 xs3.pb14 xs3.pb15
+ xs4.pa0 xs4.pa1 xs4.pa2 xs4.pa3 xs4.pa4 xs4.pa5 xs4.pa6 xs4.pa7 xs4.pa8 xs4.pa9 xs4.pa10 xs4.pa11 xs4.pa12 xs4.pa13 xs4.pa14 xs4.pa15 xs4.pb0 xs4.pb1 xs4.pb2 xs4.pb3 xs4.pb4 xs4.pb5 xs4.pb6 xs4.pb7 xs4.pb8 xs4.pb9 xs4.pb10 xs4.pb11 xs4.pb12 xs4.pb13 xs4.pb14 xs4.pb15
.endc

.end
