* tuning_core : ring frequency against the gate, drawn transconductor and ring alone

* ==============================================================================
* tuning_core.sp : tuning curve of the drawn core, bench gate and bench currents
* ==============================================================================

* The drawn transconductor drives the drawn ring, and every other block is
* replaced by what the bench gives it. The gate follows the rail's staircase
* one to one about vb = vdda/4, a little more than the input network passes
* (C_in/(C_in + C_gate), at least 0.96; liaripple architecture, section 3.1).
* The bias tree's three outputs are ideal sources at 1.1 uA a unit, its
* current at the fast corner, where this row binds: in the converter's tuning
* bench the tree drew 30.68 uA there against 28 uA nominal, because its
* mirrors' drains sit higher than their diodes. Each phase drives one phase
* buffer of the sampler bank. The staircase, the record and its measurement
* are those of the converter's tuning bench, so both print the same figures.
* At the fast corner this bench gave a centre of 7.42 steps and at most 13.31
* steps (`signoff sim signoff/transconductor.toml tuning --corner fast`), and
* the converter's bench 7.71 and 13.46 (CI run of commit 9f71918),
* so the two agree to 0.3 step and this one is not a bound on the other.

* Same solver settings as the converter's tuning bench.
.options reltol=1e-3 rshunt=1e10

.include cells/sampler_bank.spice

* ------------------------------------------------------------------------------
* Staircase, offset from vrail and dwell of each level
* ------------------------------------------------------------------------------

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
vmb    vdda   vdd_b  0
vmg    vdda   vdd_g  0
vmr    vdda   vdd_r  0

* ------------------------------------------------------------------------------
* Gate, from the rail's staircase
* ------------------------------------------------------------------------------

vrl    rail_src 0 pwl(0 {vrail}
+      {t1} {vrail}          {t1 + edge} {vrail - 0.02}
+      {t2} {vrail - 0.02}   {t2 + edge} {vrail + 0.02}
+      {t3} {vrail + 0.02}   {t3 + edge} {vrail - 0.04}
+      {t4} {vrail - 0.04}   {t4 + edge} {vrail + 0.04}
+      {t5} {vrail + 0.04}   {t5 + edge} {vrail - 0.08}
+      {t6} {vrail - 0.08}   {t6 + edge} {vrail + 0.08}
+      {t7} {vrail + 0.08}   {t7 + edge} {vrail - 0.30}
+      {t8} {vrail - 0.30}   {t8 + edge} {vrail + 0.30})
vrd    rail_dc 0 {vrail}

* divider level, and the gate one to one with the rail about it
evb    vb     0      vdda     0        0.25
evg    vg     vb     rail_src rail_dc  1

* ------------------------------------------------------------------------------
* Bias tree's outputs, 20 units, one and two at 1.1 uA
* ------------------------------------------------------------------------------

icen   vdd_b  isum   22u
iflr   vdd_b  ifloor 1.1u
icas   vcas   0      2.2u

ven    esrc   0      pwl(0 0 5n 0 5.2n {vdd})
ren    esrc   en     1k

* ------------------------------------------------------------------------------
* Drawn core, with the top netlist's wire loads
* ------------------------------------------------------------------------------

xgm    vg vb isum vcas ictl vdd_g 0 transconductor
xring  ictl ifloor en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdd_r 0 ring

xws    isum   0 cparasitic c=10f
xwk    vcas   0 cparasitic c=5f
xwc    ictl   0 cparasitic c=10f
xwf    ifloor 0 cparasitic c=10f

xb0    p0  b0  vdda 0 sampler_inverter
xb1    p1  b1  vdda 0 sampler_inverter
xb2    p2  b2  vdda 0 sampler_inverter
xb3    p3  b3  vdda 0 sampler_inverter
xb4    p4  b4  vdda 0 sampler_inverter
xb5    p5  b5  vdda 0 sampler_inverter
xb6    p6  b6  vdda 0 sampler_inverter
xb7    p7  b7  vdda 0 sampler_inverter
xb8    p8  b8  vdda 0 sampler_inverter
xb9    p9  b9  vdda 0 sampler_inverter
xb10   p10 b10 vdda 0 sampler_inverter
xb11   p11 b11 vdda 0 sampler_inverter
xb12   p12 b12 vdda 0 sampler_inverter
xb13   p13 b13 vdda 0 sampler_inverter
xb14   p14 b14 vdda 0 sampler_inverter
xb15   p15 b15 vdda 0 sampler_inverter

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
