* noise : .noise of the input network, transconductor and one ring stage

* ==============================================================================
* noise.sp : input-referred noise estimate from .noise
* ==============================================================================

* ngspice has no periodic noise analysis, so each part is taken at its
* operating point and combined into an estimate by the post script. Every part
* is its own copy, so each .noise run sees only the devices it asks about.

vdd      vdda  0  {vdd}

* ------------------------------------------------------------------------------
* Input network, referred to the rail
* ------------------------------------------------------------------------------

vrail    a_rsrc  0  dc {vrail} ac 1
rrail    a_rsrc  a_rail  1
ven      a_en  0  {vdd}
xainput  a_rail  a_vg  a_vb  a_en  vdda  0  ripple_input
xagm     a_vg  a_vb  a_isum  a_vcas  a_out  vdda  0  transconductor
vagm     a_out  a_ictl  0
iaref    vdda  a_iref  10u
xabias   a_iref  a_isum  a_vcas  a_ifloor  vdda  0  bias_tree
xamaster a_ictl  a_ifloor  a_vp  vdda  0  ring_bias

* ------------------------------------------------------------------------------
* Transconductor, bias tree and masters, referred to the gate
* ------------------------------------------------------------------------------

* Gate and dummy sit on noiseless sources at the divider's level, so only the
* transconductor, the bias tree and the ring's masters reach ictl. The masters
* are the only load of ictl at the operating point (the ring's stages take
* none of its current), so they stand in for the whole ring. With the drawn
* ring, extracted and held by its enable, the operating point at the slow
* corner was not found (gmin and source stepping failed).
vcg      c_vg  0  dc {vdd / 4} ac 1
vcb      c_vb  0  dc {vdd / 4}
xcgm     c_vg  c_vb  c_isum  c_vcas  c_ictl  vdda  0  transconductor
icref    vdda  c_iref  10u
xcbias   c_iref  c_isum  c_vcas  c_ifloor  vdda  0  bias_tree
xcmaster c_ictl  c_ifloor  c_vp  vdda  0  ring_bias

* ------------------------------------------------------------------------------
* One ring stage at its switching point
* ------------------------------------------------------------------------------

* The stage is biased by its own bias tree and starving masters. The centre
* current enters ictl directly, without the transconductor, whose noise the
* part above counts, and the cascode bias sink is left without its replica.
* The stage is then biased 8% below the centre current. Inverter A
* pulls o down (a at vdda) and inverter B pulls ob up (ab at vssa), and the
* two outputs are joined, so the two conducting paths of a transition meet at
* one node, which the keepers, connected as diodes, hold near the switching
* point. The next stage and both outputs' wires load that node. The stage has
* its own ground return, whose current sets the mirror ratio from ictl, and a
* zero-valued probe current gives the node's impedance.
ieref    vdda  e_iref  10u
ieac     0  e_ictl  dc 0 ac 1
xebias   e_iref  e_ictl  e_vcas  e_ifloor  vdda  0  bias_tree
xemaster e_ictl  e_ifloor  e_vp  vdda  0  ring_bias
vestage  e_ground  0  0
xestage  vdda  e_ground  e_node  e_node  e_ictl  e_ifloor  e_vp  vdda  e_ground  ring_stage
xenext   e_node  e_node  e_next  e_nextb  e_ictl  e_ifloor  e_vp  vdda  0  ring_stage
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
let rail_gain = mag(v(a_vg) - v(a_vb))
let gm = mag(i(vagm)) / mag(v(a_vg) - v(a_vb))
let mirror_ratio = mag(i(vestage))
wrdata noise_ac.txt rail_gain gm mirror_ratio

noise v(a_vg, a_vb) vrail dec 20 50k 10meg
setplot noise1
wrdata noise_input.txt inoise_spectrum

noise v(c_ictl) vcg dec 20 50k 10meg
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
