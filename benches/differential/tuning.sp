* tuning : both rings' frequency against rail, gnd and their common mode

* ==============================================================================
* tuning.sp : revision's tuning through both input networks
* ==============================================================================

* rail steps through a staircase about its DC level while gnd stays quiet,
* then rail and gnd step together by plus and minus 80 mV. The measurement
* finds the levels in the records of the two sources, reads each ring's
* frequency over the settled part of each level, and takes vga - vgb there
* as the differential input. The 1 mV levels show whether the two rings
* pull each other into lock.

.options reltol=1e-3

* ------------------------------------------------------------------------------
* Staircase
* ------------------------------------------------------------------------------

* At plus and minus 80 mV one ring runs near 1.5 steps a clock, so those
* levels hold three of its periods after settling. The other differential
* levels hold three periods of the slower ring at 40 mV (about 19 ns at tt)
* after settling; at 60 ns, the first cut's 1 and 20 mV levels held only two
* rising edges of a ring.
.param t1  = 100n
.param t2  = {t1 + 120n}
.param t3  = {t2 + 120n}
.param t4  = {t3 + 120n}
.param t5  = {t4 + 120n}
.param t6  = {t5 + 120n}
.param t7  = {t6 + 120n}
.param t8  = {t7 + 240n}
.param t9  = {t8 + 240n}
.param t10 = {t9 + 120n}
* the run ends 120 ns after t10, at 1540 ns
.param edge = 1n

* ------------------------------------------------------------------------------
* Supplies and stimuli
* ------------------------------------------------------------------------------

vdd    vsup   0      {vdd}
rdd    vsup   vdda   0.5

vrf    fsrc   0      {vdd}
irf    fsrc   iref   10u
rrf    fsrc   iref   100meg

vrl    rail_src 0 pwl(0 {vrail}
+      {t1} {vrail}          {t1 + edge} {vrail - 0.001}
+      {t2} {vrail - 0.001}  {t2 + edge} {vrail + 0.001}
+      {t3} {vrail + 0.001}  {t3 + edge} {vrail - 0.02}
+      {t4} {vrail - 0.02}   {t4 + edge} {vrail + 0.02}
+      {t5} {vrail + 0.02}   {t5 + edge} {vrail - 0.04}
+      {t6} {vrail - 0.04}   {t6 + edge} {vrail + 0.04}
+      {t7} {vrail + 0.04}   {t7 + edge} {vrail - 0.08}
+      {t8} {vrail - 0.08}   {t8 + edge} {vrail + 0.08}
+      {t9} {vrail + 0.08}   {t9 + edge} {vrail - 0.08}
+      {t10} {vrail - 0.08}  {t10 + edge} {vrail + 0.08})
rrl    rail_src rail 1

vgn    gnd_src 0 pwl(0 0
+      {t9} 0                {t9 + edge} -0.08
+      {t10} -0.08           {t10 + edge} 0.08)
rgn    gnd_src gnd_mon 1

ven    esrc   0      pwl(0 0 5n 0 5.2n {vdd})
ren    esrc   en     1k

vck    csrc   0      pulse(0 {vdd} 10n 50p 50p 2.45n 5n)
rck    csrc   clk    50

* ------------------------------------------------------------------------------
* IP, its banks loading the rings
* ------------------------------------------------------------------------------

xdut   rail  gnd_mon  iref  clk  en
+      ph_a0 ph_a1 ph_a2 ph_a3 ph_a4 ph_a5 ph_a6 ph_a7 ph_a8 ph_a9 ph_a10 ph_a11 ph_a12 ph_a13 ph_a14 ph_a15
+      ph_b0 ph_b1 ph_b2 ph_b3 ph_b4 ph_b5 ph_b6 ph_b7 ph_b8 ph_b9 ph_b10 ph_b11 ph_b12 ph_b13 ph_b14 ph_b15
+      vdda  0  liaripple_diff

.include cells/liaripple_diff.spice
.include cells/sampler_bank.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save xdut.pa0 xdut.pb0 vdda xdut.vga xdut.vgb rail_src gnd_src
tran 20p 1540n
wrdata tuning.txt xdut.pa0 xdut.pb0 vdda xdut.vga xdut.vgb rail_src gnd_src
.endc

.end
