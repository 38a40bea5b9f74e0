* sndr : whole IP converting a 60 mVpp rail tone, logic in the run

* ==============================================================================
* sndr.sp : conversion of a bin-3 rail tone with the logic
* ==============================================================================

* The tone is exactly bin 3 of 256 clocks at 200 MHz. The record is the 256
* clocks after 200 ns of settling, and the run starts from the operating point
* with both supplies up, en high and the outputs of stage 1 set apart.

* The record is quantised to a sixteenth of a ring period, so ngspice's
* default reltol is enough here, and it runs 1.6 times faster than 1e-4.
.options reltol=1e-3

.param fclk  = 200meg
.param ftone = {3 * fclk / 256}
.param tone  = 30m
.csparam ftone = {ftone}

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vdd      vdd_src  0  {vdd}
rdd      vdd_src  vdda  0.5
vref     ref_src  0  {vdd}
iref     ref_src  iref  10u
rref     ref_src  iref  10meg
ven      en_src   0  {vdd}
ren      en_src   en  1k

* ------------------------------------------------------------------------------
* Rail with its tone
* ------------------------------------------------------------------------------

vrail    rail_src  0  sin({vrail} {tone} {ftone})
rrail    rail_src  rail  1

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

vclk     clk_src  0  pulse(0 {vdd} 2.5n 50p 50p {0.5 / fclk - 50p} {1 / fclk})
rclk     clk_src  clk  50
vrst     rst_src  0  pwl(0 0 23n 0 23.1n {vdd})
rrst     rst_src  rst_n  1k

* ------------------------------------------------------------------------------
* IP
* ------------------------------------------------------------------------------

xdut     rail  iref  clk  en
+        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+        vdda  0  liaripple

.ic v(xdut.p0)=0 v(xdut.p8)={vdd}

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Bridges read the latch outputs at mid-supply, and the bridges and d_cosim
* have 10 ps of delay instead of the 1 ns default.
abridge  [clk rst_n ph15 ph14 ph13 ph12 ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0]
+        [d_clk d_rst_n d_ph15 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0]
+        bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

alogic   [d_clk d_rst_n d_ph15 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0]
+        [d_valid d_rejected d_code3 d_code2 d_code1 d_code0]
+        logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/liaripple_cosim.vvp"] delay=10p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.include cells/liaripple.spice
.include cells/sampler_bank.spice

.control
save i(vdd) vdd_src rail
tran 20p 1500n

* power
meas tran vdd_current avg i(vdd) from=200n to=1480n
meas tran vdd_level avg v(vdd_src) from=200n to=1480n
let power_mw = -vdd_current * vdd_level * 1000
echo "power_mw = $&power_mw"

* Tone amplitude at the rail pin over the record, three whole periods. The
* gain divides by it, and the measurement reads it from rail_tone.txt.
let rail_cos = v(rail) * cos(2 * pi * ftone * time)
let rail_sin = v(rail) * sin(2 * pi * ftone * time)
meas tran rail_cos_integral integ rail_cos from=200n to=1480n
meas tran rail_sin_integral integ rail_sin from=200n to=1480n
let rail_tone_mv = 2000 * sqrt(rail_cos_integral^2 + rail_sin_integral^2) / 1280n
echo "rail_tone_mv = $&rail_tone_mv"
echo "rail_tone_mv = $&rail_tone_mv" > rail_tone.txt
.endc

.end
