* ==============================================================================
* liaripple_diff.spice : top netlist of the two-ring revision
* ==============================================================================

.subckt liaripple_diff rail gnd_mon iref clk en
+ ph_a0 ph_a1 ph_a2 ph_a3 ph_a4 ph_a5 ph_a6 ph_a7 ph_a8 ph_a9 ph_a10 ph_a11 ph_a12 ph_a13 ph_a14 ph_a15
+ ph_b0 ph_b1 ph_b2 ph_b3 ph_b4 ph_b5 ph_b6 ph_b7 ph_b8 ph_b9 ph_b10 ph_b11 ph_b12 ph_b13 ph_b14 ph_b15
+ vdda vssa

* ------------------------------------------------------------------------------
* Input networks and pair
* ------------------------------------------------------------------------------

* gnd_mon is the monitored domain's ground. ngspice takes a node named gnd as
* its own ground, so the port is not called gnd.
* Both bias resistors return to one vb, so the divider's noise is common to
* both gates. The two dividers in parallel draw 10 uA.
xinput_a  rail  vga  vb  en  vdda  vssa  ripple_input
xinput_b  gnd_mon  vgb  vb  en  vdda  vssa  ripple_input
xgm       vga  vgb  vb  vtail  vcas  suma  sumb  ictla  ictlb  vdda  vssa  diff_transconductor

* ------------------------------------------------------------------------------
* Bias and rings
* ------------------------------------------------------------------------------

xbias     iref  vtail  vcas  suma  sumb  ifloora  ifloorb  vdda  vssa  diff_bias
xring_a   ictla  ifloora  en
+         pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 pa15
+         vdda  vssa  diff_ring
xring_b   ictlb  ifloorb  en
+         pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15
+         vdda  vssa  diff_ring

* ------------------------------------------------------------------------------
* Sampler banks
* ------------------------------------------------------------------------------

xbank_a   pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 pa15  clk
+         ph_a0 ph_a1 ph_a2 ph_a3 ph_a4 ph_a5 ph_a6 ph_a7 ph_a8 ph_a9 ph_a10 ph_a11 ph_a12 ph_a13 ph_a14 ph_a15
+         vdda  vssa  sampler_bank
xbank_b   pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15  clk
+         ph_b0 ph_b1 ph_b2 ph_b3 ph_b4 ph_b5 ph_b6 ph_b7 ph_b8 ph_b9 ph_b10 ph_b11 ph_b12 ph_b13 ph_b14 ph_b15
+         vdda  vssa  sampler_bank

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------

* Estimated. The rings' phases carry their own loads inside the ring, and
* the banks load their clock and outputs. The gates, summing nodes and
* control nodes of the two halves carry equal loads.
xwvga     vga      vssa  cparasitic  c=5f
xwvgb     vgb      vssa  cparasitic  c=5f
xwvb      vb       vssa  cparasitic  c=10f
xwtail    vtail    vssa  cparasitic  c=5f
xwcas     vcas     vssa  cparasitic  c=5f
xwsuma    suma     vssa  cparasitic  c=10f
xwsumb    sumb     vssa  cparasitic  c=10f
xwctla    ictla    vssa  cparasitic  c=10f
xwctlb    ictlb    vssa  cparasitic  c=10f
xwfla     ifloora  vssa  cparasitic  c=10f
xwflb     ifloorb  vssa  cparasitic  c=10f
xwen      en       vssa  cparasitic  c=10f
xwref     iref     vssa  cparasitic  c=5f

.ends liaripple_diff
