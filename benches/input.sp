* input : high-pass corner from the rail to the transconductor gate

* ==============================================================================
* input.sp : rail-to-gate high-pass corner, .ac
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and rail
* ------------------------------------------------------------------------------

vdd      vdd_src  0  {vdd}
rdd      vdd_src  vdda  0.5
cdd      vdda     0     1n
vrail    rail_src 0  dc {vrail} ac 1
rrail    rail_src rail  1
ven      en       0  {vdd}

* ------------------------------------------------------------------------------
* Network under test, loaded by the transconductor
* ------------------------------------------------------------------------------

xinput   rail  vg  vb  en  vdda  0  ripple_input
xgm      vg  vb  isum  vcas  ictl  vdda  0  transconductor
xwg      vg  0  cparasitic  c=5f
xwb      vb  0  cparasitic  c=5f

* The ring is held by its own enable, so its diode masters sit at a static
* operating point while the input network's switch is open.
vref     iref_src  0  {vdd}
iref     iref_src  iref  10u
rref     iref_src  iref  10meg
vhold    hold  0  0
xbias    iref  isum  vcas  ifloor  vdda  0  bias_tree
xring    ictl  ifloor  hold  p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15  vdda  0  ring
xwc      ictl  0  cparasitic  c=5f

.control
op
print v(vg) v(vb)
ac dec 40 100 100meg
meas ac passband_gain find vm(vg) at=2.34375meg
let target = passband_gain / sqrt(2)
meas ac corner_hz when vm(vg)=$&target cross=1
let corner_khz = corner_hz / 1000
echo "passband_gain = $&passband_gain"
echo "corner_khz = $&corner_khz"
.endc

.end
