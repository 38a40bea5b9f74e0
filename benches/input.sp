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

* ictl is loaded by the ring's masters alone, which take all of its current
* at the operating point, so the transconductor sits where it sits in the
* converter while the input network's switch is open. With the drawn ring,
* extracted and held by its enable, in their place, the operating point at
* ff and at ss with bcs passives at -40 C was not found.
vref     iref_src  0  {vdd}
iref     iref_src  iref  10u
rref     iref_src  iref  10meg
xbias    iref  isum  vcas  ifloor  vdda  0  bias_tree
xmaster  ictl  ifloor  vp  vdda  0  ring_bias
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
