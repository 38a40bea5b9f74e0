* input : high-pass corners from rail and gnd to the pair's gates

* ==============================================================================
* input.sp : rail-to-vga and gnd-to-vgb high-pass corners, .ac
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, rail and gnd
* ------------------------------------------------------------------------------

* Copy a drives rail and copy b drives gnd, each with the other input quiet,
* so one .ac gives both corners.
vdd      vdd_src  0  {vdd}
rdd      vdd_src  vdda  0.5
cdd      vdda     0     1n
ven      en       0  {vdd}
vref     iref_src  0  {vdd}

.subckt input_copy rail gnd_mon vga vgb en iref_src vdda vssa
xinput_a  rail  vga  vb  en  vdda  vssa  ripple_input
xinput_b  gnd_mon  vgb  vb  en  vdda  vssa  ripple_input
xgm       vga  vgb  vb  vtail  vcas  suma  sumb  ictla  ictlb  vdda  vssa  diff_transconductor
iref      iref_src  iref  10u
rref      iref_src  iref  10meg
xbias     iref  vtail  vcas  suma  sumb  ifloora  ifloorb  vdda  vssa  diff_bias
xmaster_a ictla  ifloora  vpa  vdda  vssa  diff_ring_bias
xmaster_b ictlb  ifloorb  vpb  vdda  vssa  diff_ring_bias
xwga      vga    vssa  cparasitic  c=5f
xwgb      vgb    vssa  cparasitic  c=5f
xwvb      vb     vssa  cparasitic  c=10f
xwca      ictla  vssa  cparasitic  c=10f
xwcb      ictlb  vssa  cparasitic  c=10f
.ends input_copy

* ------------------------------------------------------------------------------
* Networks under test, loaded by the pair
* ------------------------------------------------------------------------------

* Each ictl is loaded by its ring's masters alone, which take all of its
* current at the operating point.
vrail_a  rail_a_src  0  dc {vrail} ac 1
rrail_a  rail_a_src  rail_a  1
vgnd_a   gnd_a_src   0  dc 0
rgnd_a   gnd_a_src   gnd_a  1
xa       rail_a  gnd_a  vga_a  vgb_a  en  iref_src  vdda  0  input_copy

vrail_b  rail_b_src  0  dc {vrail}
rrail_b  rail_b_src  rail_b  1
vgnd_b   gnd_b_src   0  dc 0 ac 1
rgnd_b   gnd_b_src   gnd_b  1
xb       rail_b  gnd_b  vga_b  vgb_b  en  iref_src  vdda  0  input_copy

.control
op
print v(vga_a) v(vgb_a)

ac dec 40 100 100meg
meas ac passband_a find vm(vga_a) at=2.34375meg
meas ac passband_b find vm(vgb_b) at=2.34375meg
let target_a = passband_a / sqrt(2)
let target_b = passband_b / sqrt(2)
meas ac corner_a_hz when vm(vga_a)=$&target_a cross=1
meas ac corner_b_hz when vm(vgb_b)=$&target_b cross=1
let corner_a_khz = corner_a_hz / 1000
let corner_b_khz = corner_b_hz / 1000
let corner_khz = corner_a_khz
if corner_b_khz > corner_a_khz
  let corner_khz = corner_b_khz
end
echo "passband_a = $&passband_a"
echo "passband_b = $&passband_b"
echo "corner_a_khz = $&corner_a_khz"
echo "corner_b_khz = $&corner_b_khz"
echo "corner_khz = $&corner_khz"
.endc

.end
