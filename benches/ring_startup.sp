* ring_startup : start-up of the ring alone after the supply ramp

* ==============================================================================
* ring_startup.sp : ring alone, bench currents, phase buffers as load
* ==============================================================================

* The ring is fed with the bias tree's nominal currents (sixteen 1 uA units
* into ictl, one into ifloor) from Norton sources that come up with the
* supply, and each phase drives one phase buffer of the sampler bank. en
* rises 30 ns after the ramp, as in the converter's start-up sequence.

.include cells/sampler_bank.spice

.options reltol=1e-3

.param ramp = 20n
.param wait = 30n

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vdd    vsup   0      pwl(0 0 {ramp} {vdd})
rdd    vsup   vdda   0.5

* ------------------------------------------------------------------------------
* Bench currents, Norton sources
* ------------------------------------------------------------------------------

ictl   vdda   ictl   pwl(0 0 {ramp} 16u)
rctl   vdda   ictl   10meg
iflr   vdda   ifloor pwl(0 0 {ramp} 1u)
rflr   vdda   ifloor 10meg

ven    esrc   0      pwl(0 0 {ramp + wait} 0 {ramp + wait + 1n} {vdd})
ren    esrc   en     1k

* ------------------------------------------------------------------------------
* Ring and its phase buffers
* ------------------------------------------------------------------------------

xring  ictl ifloor en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda 0 ring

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
* Run
* ------------------------------------------------------------------------------

* The record runs 140 ns past the ramp, so a ring that starts late still
* shows a train of full-swing edges before the end.
.control
set wr_singlescale
set wr_vecnames
save vdda en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
tran 20p 160n
wrdata ring_startup.txt vdda en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
.endc

.end
