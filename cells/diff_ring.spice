* ==============================================================================
* diff_ring.spice : resized ring for the differential pair of rings
* ==============================================================================

* ------------------------------------------------------------------------------
* Starved inverter
* ------------------------------------------------------------------------------

.subckt diff_ring_inverter in out vnc vnf vp vdda vssa
xPS sp   vp   vdda vdda sg13_lv_pmos w=3.2u  l=0.26u ng=1   $ 2x the copy diode
xPW out  in   sp   vdda sg13_lv_pmos w=4u    l=0.13u ng=2   $ half of the single-ended ring
xNW out  in   sn   vssa sg13_lv_nmos w=2u    l=0.13u ng=1   $ half the PMOS for a mid-rail threshold
xNC sn   vnc  vssa vssa sg13_lv_nmos w=2.4u  l=0.26u ng=1   $ 1.37x the control master
xNF sn   vnf  vssa vssa sg13_lv_nmos w=1.6u  l=0.26u ng=1   $ 2x the floor master
.ends diff_ring_inverter

* ------------------------------------------------------------------------------
* Stage with starved keeper latch
* ------------------------------------------------------------------------------

.subckt diff_ring_stage a ab o ob vnc vnf vp vdda vssa
xA a  o  vnc vnf vp vdda vssa diff_ring_inverter
xB ab ob vnc vnf vp vdda vssa diff_ring_inverter

* keeper latch
xKP1 ob o  kp vdda sg13_lv_pmos w=0.3u  l=0.13u
xKN1 ob o  kn vssa sg13_lv_nmos w=0.15u l=0.13u
xKP2 o  ob kp vdda sg13_lv_pmos w=0.3u  l=0.13u
xKN2 o  ob kn vssa sg13_lv_nmos w=0.15u l=0.13u

* keeper head and tails, 1/8 of one inverter from both masters
xKH kp vp  vdda vdda sg13_lv_pmos w=0.4u   l=0.26u
xKC kn vnc vssa vssa sg13_lv_nmos w=0.3u  l=0.26u
xKF kn vnf vssa vssa sg13_lv_nmos w=0.2u  l=0.26u
.ends diff_ring_stage

* ------------------------------------------------------------------------------
* Starving bias
* ------------------------------------------------------------------------------

.subckt diff_ring_bias ictl ifloor vp vdda vssa
xMC ictl   ictl   vssa vssa sg13_lv_nmos w=1.9u l=0.26u   $ 5.3 uA/um at 10 uA
xMF ifloor ifloor vssa vssa sg13_lv_nmos w=0.8u l=0.26u   $ 1.25 uA/um at one unit

* PMOS copy at half of one inverter's current
xCC vp vp     vdda vdda sg13_lv_pmos w=1.35u l=0.26u
xYC vp ictl   vssa vssa sg13_lv_nmos w=1.2u l=0.26u
xYF vp ifloor vssa vssa sg13_lv_nmos w=0.8u l=0.26u
.ends diff_ring_bias

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt diff_ring ictl ifloor en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda vssa

* masters and PMOS copy
xB  ictl ifloor vp vdda vssa diff_ring_bias

* stages, loop closed with a crossover
xS1 p7  p15 p0  p8  ictl ifloor vp vdda vssa diff_ring_stage
xS2 p0  p8  p9  p1  ictl ifloor vp vdda vssa diff_ring_stage
xS3 p9  p1  p2  p10 ictl ifloor vp vdda vssa diff_ring_stage
xS4 p2  p10 p11 p3  ictl ifloor vp vdda vssa diff_ring_stage
xS5 p11 p3  p4  p12 ictl ifloor vp vdda vssa diff_ring_stage
xS6 p4  p12 p13 p5  ictl ifloor vp vdda vssa diff_ring_stage
xS7 p13 p5  p6  p14 ictl ifloor vp vdda vssa diff_ring_stage
xS8 p6  p14 p15 p7  ictl ifloor vp vdda vssa diff_ring_stage

* start kick, stage 1 held apart while en is low
xEP enb en   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xEN enb en   vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xKL p0  enb  vssa vssa sg13_lv_nmos w=0.3u  l=0.13u
xKH p8  en   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u

* phase wiring
xW0  p0  vssa cparasitic c=2f
xW1  p1  vssa cparasitic c=2f
xW2  p2  vssa cparasitic c=2f
xW3  p3  vssa cparasitic c=2f
xW4  p4  vssa cparasitic c=2f
xW5  p5  vssa cparasitic c=2f
xW6  p6  vssa cparasitic c=2f
xW7  p7  vssa cparasitic c=2f
xW8  p8  vssa cparasitic c=2f
xW9  p9  vssa cparasitic c=2f
xW10 p10 vssa cparasitic c=2f
xW11 p11 vssa cparasitic c=2f
xW12 p12 vssa cparasitic c=2f
xW13 p13 vssa cparasitic c=2f
xW14 p14 vssa cparasitic c=2f
xW15 p15 vssa cparasitic c=2f

.ends diff_ring
