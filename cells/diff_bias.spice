* ==============================================================================
* diff_bias.spice : reference mirrors for the pair and both rings
* ==============================================================================

.subckt diff_bias iref vtail vcas suma sumb ifloora ifloorb vdda vssa

* ------------------------------------------------------------------------------
* Reference and cascoded feeds
* ------------------------------------------------------------------------------

* The lower devices see the reference diode's drain voltage in every branch.
* Uncascoded, the feeds ran 5% high at slow, 11% at tt and 16% at fast, and
* the centre current followed.
xNRC iref     iref   nm    vssa  sg13_lv_nmos  w=10u   l=1u  ng=10
xNR  nm       nm     vssa  vssa  sg13_lv_nmos  w=20u   l=4u  ng=20
xNTC vtail    iref   nt    vssa  sg13_lv_nmos  w=5u    l=1u  ng=5
xNT  nt       nm     vssa  vssa  sg13_lv_nmos  w=10u   l=4u  ng=10
xNCC pc       iref   nc    vssa  sg13_lv_nmos  w=10u   l=1u  ng=10
xNC  nc       nm     vssa  vssa  sg13_lv_nmos  w=20u   l=4u  ng=20

* Cascode bias, one tail finger's current. Its drain sits at vcas, below the
* diode's, so it is 5% wide to make up for the lower drain voltage.
xNV  vcas     nm     vssa  vssa  sg13_lv_nmos  w=2.1u  l=4u  ng=2

* ------------------------------------------------------------------------------
* Tail diode
* ------------------------------------------------------------------------------

xPT  vtail    vtail  vdda  vdda  sg13_lv_pmos  w=10u   l=4u  ng=5     $ five tail fingers at 1 uA

* ------------------------------------------------------------------------------
* Centre and floor currents
* ------------------------------------------------------------------------------

* The rings start from these currents alone, so pc must settle within the
* 30 ns between the supply ramp and en. With units of 1 um by 4 um on a 5 uA
* diode the rings started 66 to 84 ns after the ramp at tt, against 33 to
* 40 ns now.
xPC  pc       pc     vdda  vdda  sg13_lv_pmos  w=20u   l=2u  ng=20    $ twenty units of 0.5 uA
xPCA suma     pc     vdda  vdda  sg13_lv_pmos  w=20u   l=2u  ng=20    $ 10 uA centre, 6.5 steps on the resized ring
xPCB sumb     pc     vdda  vdda  sg13_lv_pmos  w=20u   l=2u  ng=20
xPFA ifloora  pc     vdda  vdda  sg13_lv_pmos  w=2.2u  l=2u  ng=2     $ 1.1 uA floor
xPFB ifloorb  pc     vdda  vdda  sg13_lv_pmos  w=2.2u  l=2u  ng=2

.ends diff_bias
