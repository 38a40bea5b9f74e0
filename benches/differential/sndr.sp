* sndr : revision converting a rail tone against a quiet gnd, logic in the run

* ==============================================================================
* sndr.sp : two-ring conversion of a bin-3 rail tone with the logic
* ==============================================================================

* The tone is exactly bin 3 of 256 clocks at 200 MHz, on rail alone, and gnd
* returns to the bench's ground through 1 Ohm. The record is the 256 clocks
* after 200 ns of settling, from the operating point with both supplies up, en
* high and stage 1 of each ring set apart. The bench's command replaces the
* include of the top netlist by a copy with one supply meter per block.

.options reltol=1e-3

* The operating point goes straight to gmin stepping: in mismatch seed 2 the
* first Newton pass left one bank's metered supply node singular, although
* the stepping then solved it.
.options noopiter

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
* Rail with its tone, quiet gnd
* ------------------------------------------------------------------------------

vrail    rail_src  0  sin({vrail} {tone} {ftone})
rrail    rail_src  rail  1
vgnd     gnd_src   0  0
rgnd     gnd_src   gnd_mon  1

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

xdut     rail  gnd_mon  iref  clk  en
+        ph_a0 ph_a1 ph_a2 ph_a3 ph_a4 ph_a5 ph_a6 ph_a7 ph_a8 ph_a9 ph_a10 ph_a11 ph_a12 ph_a13 ph_a14 ph_a15
+        ph_b0 ph_b1 ph_b2 ph_b3 ph_b4 ph_b5 ph_b6 ph_b7 ph_b8 ph_b9 ph_b10 ph_b11 ph_b12 ph_b13 ph_b14 ph_b15
+        vdda  0  liaripple_diff

.ic v(xdut.pa0)=0 v(xdut.pa8)={vdd} v(xdut.pb0)=0 v(xdut.pb8)={vdd}

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Bridges read the latch outputs at mid-supply, and the bridges and d_cosim
* have 10 ps of delay instead of the 1 ns default.
abridge  [clk rst_n
+         ph_a15 ph_a14 ph_a13 ph_a12 ph_a11 ph_a10 ph_a9 ph_a8 ph_a7 ph_a6 ph_a5 ph_a4 ph_a3 ph_a2 ph_a1 ph_a0
+         ph_b15 ph_b14 ph_b13 ph_b12 ph_b11 ph_b10 ph_b9 ph_b8 ph_b7 ph_b6 ph_b5 ph_b4 ph_b3 ph_b2 ph_b1 ph_b0]
+        [d_clk d_rst_n
+         d_a15 d_a14 d_a13 d_a12 d_a11 d_a10 d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+         d_b15 d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+        bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

alogic   [d_clk d_rst_n
+         d_a15 d_a14 d_a13 d_a12 d_a11 d_a10 d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+         d_b15 d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+        [d_valid d_rejected d_code4 d_code3 d_code2 d_code1 d_code0]
+        logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/liaripple_diff_cosim.vvp"] delay=10p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.include cells/liaripple_diff.spice
.include cells/sampler_bank.spice

.control
set wr_singlescale
set wr_vecnames
save i(vdd) vdd_src rail xdut.pa0 xdut.pb0 @meters@
tran 20p 1500n

* power, and each block's share
meas tran vdd_current avg i(vdd) from=200n to=1480n
meas tran vdd_level avg v(vdd_src) from=200n to=1480n
let power_mw = -vdd_current * vdd_level * 1000
echo "power_mw = $&power_mw"
echo "supply_v = $&vdd_level"
@currents@

* Tone amplitude at the rail pin over the record, three whole periods
let rail_cos = v(rail) * cos(2 * pi * ftone * time)
let rail_sin = v(rail) * sin(2 * pi * ftone * time)
meas tran rail_cos_integral integ rail_cos from=200n to=1480n
meas tran rail_sin_integral integ rail_sin from=200n to=1480n
let rail_tone_mv = 2000 * sqrt(rail_cos_integral^2 + rail_sin_integral^2) / 1280n
echo "rail_tone_mv = $&rail_tone_mv"
echo "rail_tone_mv = $&rail_tone_mv" > rail_tone.txt

* one phase node of each ring, for the unquantised phases
wrdata rings.txt xdut.pa0 xdut.pb0
.endc

.end
