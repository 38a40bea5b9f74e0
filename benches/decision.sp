* decision time of the sampler at 1 mV overdrive

* ==============================================================================
* decision.sp : sampler decision time, both polarities
* ==============================================================================

.include cells/sampler_bank.spice

.param vcm  = {vdd/2}
.param vov  = 0.5m
.param rsrc = 15k

* rsrc is the switching resistance of a minimum phase buffer, 0.75 vdd over
* its saturation current, which is 11 to 20 kOhm from tt to ss at 105 C.

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vdda vdda 0 {vdd}
* The measured samplers have their own supplies, wired so that i() reads the
* current drawn as positive.
vrise 0 vdda_rise {-vdd}
vfall 0 vdda_fall {-vdd}

* Rising edges at 1 ns and 6 ns. The first sets the SR latch away from its
* metastable point and the second is measured.
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk 50

xclock clk ck vdda 0 sampler_clock

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* The overdrive flips at 4.5 ns, while the clock is low.
vpos pos 0 pwl(0 {vcm-vov} 4.5n {vcm-vov} 4.6n {vcm+vov})
vneg neg 0 pwl(0 {vcm+vov} 4.5n {vcm+vov} 4.6n {vcm-vov})

* rising q
rrp pos inp_rise {rsrc}
rrn neg inn_rise {rsrc}
xwrp  inp_rise 0 cparasitic c=2f
xwrn  inn_rise 0 cparasitic c=2f
xrise inp_rise inn_rise ck q_rise qb_rise vdda_rise 0 sampler
xwrq  q_rise  0 cparasitic c=4f
xwrqb qb_rise 0 cparasitic c=4f

* falling q
rfp neg inp_fall {rsrc}
rfn pos inn_fall {rsrc}
xwfp  inp_fall 0 cparasitic c=2f
xwfn  inn_fall 0 cparasitic c=2f
xfall inp_fall inn_fall ck q_fall qb_fall vdda_fall 0 sampler
xwfq  q_fall  0 cparasitic c=4f
xwfqb qb_fall 0 cparasitic c=4f

* ------------------------------------------------------------------------------
* Clock load
* ------------------------------------------------------------------------------

* Fourteen more samplers with inputs at the rails, as in the bank away from
* the crossing, complete the clock spine's load.
xd0  vdda 0    ck d0  db0  vdda 0 sampler
xd1  0    vdda ck d1  db1  vdda 0 sampler
xd2  vdda 0    ck d2  db2  vdda 0 sampler
xd3  0    vdda ck d3  db3  vdda 0 sampler
xd4  vdda 0    ck d4  db4  vdda 0 sampler
xd5  0    vdda ck d5  db5  vdda 0 sampler
xd6  vdda 0    ck d6  db6  vdda 0 sampler
xd7  0    vdda ck d7  db7  vdda 0 sampler
xd8  vdda 0    ck d8  db8  vdda 0 sampler
xd9  0    vdda ck d9  db9  vdda 0 sampler
xd10 vdda 0    ck d10 db10 vdda 0 sampler
xd11 0    vdda ck d11 db11 vdda 0 sampler
xd12 vdda 0    ck d12 db12 vdda 0 sampler
xd13 0    vdda ck d13 db13 vdda 0 sampler

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(clk) v(q_rise) v(q_fall) v(vdda) i(vrise)
tran 1p 11n 0 5p
set wr_singlescale
set wr_vecnames
wrdata decision.dat v(clk) v(q_rise) v(q_fall) v(vdda)

* one sampler over the second clock period
meas tran sampler_current avg i(vrise) from=6n to=11n
let sampler_ua = 1e6 * sampler_current
print sampler_ua
.endc

.end
