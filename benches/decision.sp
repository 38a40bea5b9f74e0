* decision time of the sampler bank at 1 mV overdrive

* ==============================================================================
* decision.sp : sampler decision time in the bank, both polarities
* ==============================================================================

* The whole bank is simulated: its phase buffers, clock tree, sixteen samplers,
* output loads and decoupling, on a supply through 0.5 Ohm. Phases p0 and p8
* are held at the crossing, so that their buffers put 1 mV of overdrive on the
* input pairs of samplers 0 and 8, which decide opposite polarities. The other
* phases sit at the rails, as in the bank away from the crossing.

.include cells/sampler_bank.spice

.param rring = 23k

* rring is the ring phase's source resistance at the crossing, half the
* supply over the 26 uA starving current.

* Buffer input levels, set by the control section from the buffers' own DC
* transfer so that each buffered phase sits 0.5 mV above or below vdda/2.
.param p0_first  = {vdd/2}
.param p0_second = {vdd/2}
.param p8_first  = {vdd/2}
.param p8_second = {vdd/2}

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vdd    vsup  0     {vdd}
rdd    vsup  vdda  0.5

* Rising edges at 1 ns and 51 ns, each high for half the 5 ns period. The
* first sets the SR latches away from their metastable point and the second
* is measured. A minimum buffer at its switching point settles on the two
* sampler gates with a time constant of about 6 ns at ss 105 C and 12 ns at
* ss -40 C with bcs passives at 1.14 V, so the flipped overdrive gets 46 ns
* between the flip and the second edge, which leaves under 2% of the 2 mV
* flip. With 21 ns the second crossing saw 0.67 mV instead of 1 mV.
vclk   csrc  0     pwl(0 0 0.975n 0 1.025n {vdd} 3.475n {vdd} 3.525n 0
+                      50.975n 0 51.025n {vdd} 53.475n {vdd} 53.525n 0)
rclk   csrc  clk   50

* ------------------------------------------------------------------------------
* Phases at the crossing
* ------------------------------------------------------------------------------

* The overdrive flips at 4.5 ns, while the clock is low.
vp0    p0src  0  dc {p0_first} pwl(0 {p0_first} 4.5n {p0_first} 4.6n {p0_second})
rp0    p0src  p0  {rring}
xwp0   p0  0  cparasitic c=2f
vp8    p8src  0  dc {p8_first} pwl(0 {p8_first} 4.5n {p8_first} 4.6n {p8_second})
rp8    p8src  p8  {rring}
xwp8   p8  0  cparasitic c=2f

* ------------------------------------------------------------------------------
* Phases away from the crossing
* ------------------------------------------------------------------------------

rp1    vsup  p1   {rring}
rp2    vsup  p2   {rring}
rp3    vsup  p3   {rring}
rp4    vsup  p4   {rring}
rp5    vsup  p5   {rring}
rp6    vsup  p6   {rring}
rp7    vsup  p7   {rring}
rp9    0     p9   {rring}
rp10   0     p10  {rring}
rp11   0     p11  {rring}
rp12   0     p12  {rring}
rp13   0     p13  {rring}
rp14   0     p14  {rring}
rp15   0     p15  {rring}

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------

xbank  p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 clk
+      ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+      vdda 0 sampler_bank

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
* Vectors belong to the plot of the analysis that made them, so the levels
* are carried from one sweep to the next as variables.
op
let half_overdrive = 0.5m
let vhalf = v(vdda) / 2
let sweep_low = 0.25 * v(vdda)
let sweep_high = 0.75 * v(vdda)
let b_high = vhalf + half_overdrive
let b_low = vhalf - half_overdrive
set vhalf = $&vhalf
set b_high = $&b_high
set b_low = $&b_low
set sweep_low = $&sweep_low
set sweep_high = $&sweep_high

* buffer transfer, coarse then fine around the crossing
dc vp0 $sweep_low $sweep_high 1m
meas dc p0_coarse when v(xbank.b0)=$vhalf
let fine_low = p0_coarse - 2m
let fine_high = p0_coarse + 2m
set fine_low = $&fine_low
set fine_high = $&fine_high
dc vp0 $fine_low $fine_high 5u
meas dc p0_high when v(xbank.b0)=$b_high
meas dc p0_low when v(xbank.b0)=$b_low
set p0_high = $&p0_high
set p0_low = $&p0_low

dc vp8 $sweep_low $sweep_high 1m
meas dc p8_coarse when v(xbank.b8)=$vhalf
let fine_low = p8_coarse - 2m
let fine_high = p8_coarse + 2m
set fine_low = $&fine_low
set fine_high = $&fine_high
dc vp8 $fine_low $fine_high 5u
meas dc p8_high when v(xbank.b8)=$b_high
meas dc p8_low when v(xbank.b8)=$b_low
set p8_high = $&p8_high
set p8_low = $&p8_low

* first edge b8 below b0, second edge above: ph0 rises and ph8 falls
alterparam p0_first = $p0_high
alterparam p0_second = $p0_low
alterparam p8_first = $p8_low
alterparam p8_second = $p8_high
reset

save clk ph0 ph8 xbank.b0 xbank.b8 vdda
tran 1p 56n 0 5p
set wr_singlescale
set wr_vecnames
wrdata decision.dat clk ph0 ph8 xbank.b0 xbank.b8 vdda
.endc

.end
