* overload : ring on its floor current alone, with mismatch

* ==============================================================================
* overload.sp : ring held at zero control current for 20 us
* ==============================================================================

* ictl is tied to vssa, as when the transconductor takes all of the control
* current after a rail step, so the stages and their keepers run on the floor
* current from the bias tree alone. Only the last 2 us are recorded.

.include cells/sampler_bank.spice

* ------------------------------------------------------------------------------
* Supply and stimuli
* ------------------------------------------------------------------------------

vdd    vsup  0     {vdd}
rdd    vsup  vdda  0.5

vrf    fsrc  0     {vdd}
irf    fsrc  iref  10u
rrf    fsrc  iref  100meg

ven    esrc  0     pwl(0 0 5n 0 5.2n {vdd})
ren    esrc  en    1k

* ------------------------------------------------------------------------------
* Ring, floor current only
* ------------------------------------------------------------------------------

* The bias tree's centre output is tied to vssa with ictl, and its cascode
* bias sink has no replica to feed it.
xbias  iref 0 vcas ifloor vdda 0 bias_tree
xring  0 ifloor en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda 0 ring
xwf    ifloor 0 cparasitic c=2f

* ------------------------------------------------------------------------------
* Next stage: the bank's phase buffers
* ------------------------------------------------------------------------------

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
xwb0   b0  0 cparasitic c=2f
xwb1   b1  0 cparasitic c=2f
xwb2   b2  0 cparasitic c=2f
xwb3   b3  0 cparasitic c=2f
xwb4   b4  0 cparasitic c=2f
xwb5   b5  0 cparasitic c=2f
xwb6   b6  0 cparasitic c=2f
xwb7   b7  0 cparasitic c=2f
xwb8   b8  0 cparasitic c=2f
xwb9   b9  0 cparasitic c=2f
xwb10  b10 0 cparasitic c=2f
xwb11  b11 0 cparasitic c=2f
xwb12  b12 0 cparasitic c=2f
xwb13  b13 0 cparasitic c=2f
xwb14  b14 0 cparasitic c=2f
xwb15  b15 0 cparasitic c=2f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* A maximum step of 0.5 ns is coarse for timing but ample to tell a running
* ring from a latched one, and keeps 20 us within minutes.
.control
save p0 p4 p8 p12 vdda
tran 0.5n 20u 18u 0.5n
set wr_singlescale
set wr_vecnames
wrdata overload.txt p0 p4 p8 p12 vdda
.endc

.end
