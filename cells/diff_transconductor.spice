* ==============================================================================
* diff_transconductor.spice : degenerated PMOS pair into two held summing nodes
* ==============================================================================

.subckt diff_transconductor vga vgb vb vtail vcas suma sumb ictla ictlb vdda vssa

* ------------------------------------------------------------------------------
* Tail halves and replica tail
* ------------------------------------------------------------------------------

* One finger is 1 uA. The replica tail has one finger more than a half, and
* that finger's current leaves through the cascode diode xCV, so the sink
* diode carries exactly one half's current.
xTA  sa     vtail  vdda  vdda  sg13_lv_pmos  w=60u   l=4u     ng=30
xTB  sb     vtail  vdda  vdda  sg13_lv_pmos  w=60u   l=4u     ng=30
xTR  sr     vtail  vdda  vdda  sg13_lv_pmos  w=62u   l=4u     ng=31

* ------------------------------------------------------------------------------
* Pair and replica half
* ------------------------------------------------------------------------------

* The degeneration sits between the two sources, so no DC flows in it and the
* tail keeps its headroom at the slow corner. The bodies stay on vdda, because
* the body effect lifts the sources by about 65 mV and the drains need it.
xPA  suma   vga    sa    vdda  sg13_lv_pmos  w=60u   l=1u     ng=30
xPB  sumb   vgb    sb    vdda  sg13_lv_pmos  w=60u   l=1u     ng=30
xPR  nr     vb     sr    vdda  sg13_lv_pmos  w=62u   l=1u     ng=31
xRS  sa     sb     vssa        rppd          w=2u    l=32u    b=0     $ 0.10 uA/mV into each ring at tt, 0.6 MHz/mV on the resized ring (5.9 MHz/uA)

* ------------------------------------------------------------------------------
* Common-mode sinks
* ------------------------------------------------------------------------------

xND  nr     nr     rd    vssa  sg13_lv_nmos  w=72u   l=4u     ng=36
xNA  suma   nr     ra    vssa  sg13_lv_nmos  w=72u   l=4u     ng=36
xNB  sumb   nr     rb    vssa  sg13_lv_nmos  w=72u   l=4u     ng=36
xRD  rd     vssa   vssa        rppd          w=2u    l=63u    b=0     $ 0.24 V at 30 uA
xRA  ra     vssa   vssa        rppd          w=2u    l=63u    b=0
xRB  rb     vssa   vssa        rppd          w=2u    l=63u    b=0

* ------------------------------------------------------------------------------
* Summing nodes
* ------------------------------------------------------------------------------

* xCV runs at the density of xCA and xCB at the centre current, so vcas sits
* one Vsg below nr and each summing node settles at nr. The sinks then see
* the drain voltage of their diode at every corner.
xCA  ictla  vcas   suma  suma  sg13_lv_pmos  w=18u   l=0.26u  ng=9
xCB  ictlb  vcas   sumb  sumb  sg13_lv_pmos  w=18u   l=0.26u  ng=9
xCV  vcas   vcas   nr    nr    sg13_lv_pmos  w=2u    l=0.26u  ng=1

.ends diff_transconductor
