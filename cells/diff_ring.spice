* ==============================================================================
* diff_ring.spice : resized ring for the differential pair of rings
* ==============================================================================

* ------------------------------------------------------------------------------
* Starved inverter
* ------------------------------------------------------------------------------

.subckt diff_ring_inverter in out vnc vnf vp vdda vssa
xPS sp   vp   vdda vdda sg13_lv_pmos w=3.2u  l=0.26u ng=8   $ 8 of 4 fingers of the copy diode, 5 uA/um
xPW out  in   sp   vdda sg13_lv_pmos w=4u    l=0.13u ng=2   $ half the single-ended ring's, drive 40x the starving current
xNW out  in   sn   vssa sg13_lv_nmos w=2u    l=0.13u ng=1   $ half the PMOS for a mid-rail threshold
xNC sn   vnc  vssa vssa sg13_lv_nmos w=2.4u  l=0.26u ng=8   $ 8 of 6 fingers of the control master
xNF sn   vnf  vssa vssa sg13_lv_nmos w=1.2u  l=0.26u ng=8   $ 8 of 5 fingers of the floor master, 12% of the centre

* The switching devices are half the single-ended ring's. Their compression
* is even order and cancels between the two rings, and the smaller gates let
* the ring reach 80 MHz on about half the current.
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

* keeper head and tails, 1/8 of one inverter from both masters (DR1, DR9)
xKH kp vp  vdda vdda sg13_lv_pmos w=0.4u  l=0.26u
xKC kn vnc vssa vssa sg13_lv_nmos w=0.3u  l=0.26u
xKF kn vnf vssa vssa sg13_lv_nmos w=0.15u l=0.26u
.ends diff_ring_stage

* ------------------------------------------------------------------------------
* Starving bias
* ------------------------------------------------------------------------------

.subckt diff_ring_bias ictl ifloor vp vdda vssa
xMC ictl   ictl   vssa vssa sg13_lv_nmos w=1.8u  l=0.26u ng=6  $ 5.6 uA/um, gm/ID 14 at the 10 uA centre
xMF ifloor ifloor vssa vssa sg13_lv_nmos w=0.75u l=0.26u ng=5  $ 1.3 uA/um, gm/ID 21 at one 1 uA unit

* PMOS copy at half of one inverter's current
xCC vp vp     vdda vdda sg13_lv_pmos w=1.6u  l=0.26u ng=4  $ gm/ID 9, 8 uA at the centre
xYC vp ictl   vssa vssa sg13_lv_nmos w=1.2u  l=0.26u ng=4  $ half the fingers of xNC
xYF vp ifloor vssa vssa sg13_lv_nmos w=0.6u  l=0.26u ng=4  $ half the fingers of xNF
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
xKL p0  enb  vssa vssa sg13_lv_nmos w=0.3u  l=0.13u    $ overrides a starved pull-up of 23 uA at fast
xKH p8  en   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u

* local decoupling
xDC vdda vssa cap_cmim w=45u l=45u                 $ 3 pF, 2 fC of ripple charge at 1.3 GHz gives under 1 mV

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
