* ==============================================================================
* liaripple.spice : top netlist of the ripple monitor
* ==============================================================================

.subckt liaripple rail iref clk en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ vdda vssa

* ------------------------------------------------------------------------------
* Input network and transconductor
* ------------------------------------------------------------------------------

xinput  rail  vg  vb  en  vdda  vssa  ripple_input
xgm     vg  vb  isum  vcas  ictl  vdda  vssa  transconductor

* ------------------------------------------------------------------------------
* Bias and ring
* ------------------------------------------------------------------------------

xbias   iref  isum  vcas  ifloor  vdda  vssa  bias_tree
xring   ictl  ifloor  en
+       p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+       vdda  vssa  ring

* ------------------------------------------------------------------------------
* Sampler bank
* ------------------------------------------------------------------------------

xbank   p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15  clk
+       ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+       vdda  vssa  sampler_bank

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* The wires between blocks, which no cell's extraction holds, so their loads
* are estimated. The ring's phases carry their own loads inside the ring, and
* the sampler bank loads its clock and outputs.
xwvg    vg      vssa  cparasitic  c=5f
xwvb    vb      vssa  cparasitic  c=5f
xwsum   isum    vssa  cparasitic  c=10f
xwcas   vcas    vssa  cparasitic  c=5f
xwctl   ictl    vssa  cparasitic  c=10f
xwfl    ifloor  vssa  cparasitic  c=10f
xwen    en      vssa  cparasitic  c=5f
xwref   iref    vssa  cparasitic  c=5f

.ends liaripple
