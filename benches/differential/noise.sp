* noise : .noise of the input networks, the pair and one ring stage

* ==============================================================================
* noise.sp : revision's input-referred noise estimate from .noise
* ==============================================================================

* ngspice has no periodic noise analysis, so each part is taken at its
* operating point and combined into an estimate by the post script, which
* counts the ring stage once for each of the two rings. Every part is its own
* copy, so each .noise run sees only the devices it asks about.

vdd      vdda  0  {vdd}

* ------------------------------------------------------------------------------
* Input networks, vga - vgb referred to the rail
* ------------------------------------------------------------------------------

* The divider's noise reaches both gates through their own bias resistors,
* so it leaves the difference.
vrail    a_rsrc  0  dc {vrail} ac 1
rrail    a_rsrc  a_rail  1
vgnd     a_gsrc  0  dc 0
rgnd     a_gsrc  a_gnd  1
ven      a_en  0  {vdd}
xainpa   a_rail  a_vga  a_vb  a_en  vdda  0  ripple_input
xainpb   a_gnd   a_vgb  a_vb  a_en  vdda  0  ripple_input
xagm     a_vga  a_vgb  a_vb  a_vtail  a_vcas  a_suma  a_sumb  a_outa  a_outb  vdda  0  diff_transconductor
vagma    a_outa  a_ictla  0
vagmb    a_outb  a_ictlb  0
iaref    vdda  a_iref  10u
xabias   a_iref  a_vtail  a_vcas  a_suma  a_sumb  a_ifla  a_iflb  vdda  0  diff_bias
xamasta  a_ictla  a_ifla  a_vpa  vdda  0  diff_ring_bias
xamastb  a_ictlb  a_iflb  a_vpb  vdda  0  diff_ring_bias

* ------------------------------------------------------------------------------
* Pair, bias and masters, referred to vga - vgb
* ------------------------------------------------------------------------------

* The gates and vb sit on noiseless sources at the divider's level, so only
* the pair, its bias and the rings' masters reach ictla - ictlb.
vcga     c_vga  0  dc {vdd / 4} ac 1
vcgb     c_vgb  0  dc {vdd / 4}
vcb      c_vb   0  dc {vdd / 4}
xcgm     c_vga  c_vgb  c_vb  c_vtail  c_vcas  c_suma  c_sumb  c_outa  c_outb  vdda  0  diff_transconductor
vcgma    c_outa  c_ictla  0
vcgmb    c_outb  c_ictlb  0
icref    vdda  c_iref  10u
xcbias   c_iref  c_vtail  c_vcas  c_suma  c_sumb  c_ifla  c_iflb  vdda  0  diff_bias
xcmasta  c_ictla  c_ifla  c_vpa  vdda  0  diff_ring_bias
xcmastb  c_ictlb  c_iflb  c_vpb  vdda  0  diff_ring_bias

* ------------------------------------------------------------------------------
* One ring stage at its switching point
* ------------------------------------------------------------------------------

* The stage is biased by the bias tree's centre and floor currents and its
* own masters, without the pair, whose noise the part above counts. Inverter
* A pulls o down (a at vdda) and inverter B pulls ob up (ab at vssa), and the
* two outputs are joined, so the two conducting paths of a transition meet at
* one node, which the keepers, connected as diodes, hold near the switching
* point. The next stage and both outputs' wires load that node. The stage has
* its own ground return, whose current sets the mirror ratio from ictl, and a
* zero-valued probe current gives the node's impedance.
ieref    vdda  e_iref  10u
ieac     0  e_ictl  dc 0 ac 1
xebias   e_iref  e_vtail  e_vcas  e_ictl  e_sumb  e_ifla  e_iflb  vdda  0  diff_bias
xemaster e_ictl  e_ifla  e_vp  vdda  0  diff_ring_bias
xemastb  e_sumb  e_iflb  e_vpb  vdda  0  diff_ring_bias
vestage  e_ground  0  0
xestage  vdda  e_ground  e_node  e_node  e_ictl  e_ifla  e_vp  vdda  e_ground  diff_ring_stage
xenext   e_node  e_node  e_next  e_nextb  e_ictl  e_ifla  e_vp  vdda  0  diff_ring_stage
xewo     e_node   0  cparasitic  c=2f
xewob    e_node   0  cparasitic  c=2f
xewn     e_next   0  cparasitic  c=2f
xewnb    e_nextb  0  cparasitic  c=2f
ieprobe  0  e_node  dc 0 ac 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
option sparse

op
let ring_node_v = v(e_node)
let supply_v = v(vdda)
echo "ring_node_v = $&ring_node_v"
echo "supply_v = $&supply_v"

ac dec 20 50k 10meg
let rail_gain = mag(v(a_vga) - v(a_vgb))
let gm = mag(i(vcgma) - i(vcgmb)) / mag(v(c_vga) - v(c_vgb))
let mirror_ratio = mag(i(vestage))
wrdata noise_ac.txt rail_gain gm mirror_ratio

noise v(a_vga, a_vgb) vrail dec 20 50k 10meg
setplot noise1
wrdata noise_input.txt inoise_spectrum

noise v(c_ictla, c_ictlb) vcga dec 20 50k 10meg
setplot noise3
wrdata noise_gm.txt inoise_spectrum

* The probe's input noise is the node's short-circuit current noise, from
* the stage, its masters and its bias tree together.
alter ieac acmag = 0
alter ieprobe acmag = 1
noise v(e_node) ieprobe dec 20 50k 10meg
setplot noise5
wrdata noise_ring.txt inoise_spectrum onoise_spectrum
.endc

.end
