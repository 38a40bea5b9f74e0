* ==============================================================================
* ring.spice : eight-stage starved pseudo-differential ring
* ==============================================================================

* ------------------------------------------------------------------------------
* Starved inverter
* ------------------------------------------------------------------------------

.subckt ring_inverter in out vnc vnf vp vdda vssa
xPS sp   vp   vdda vdda sg13_lv_pmos w=5.56u l=0.26u ng=1   $ 0.93x the degenerated copy diode, PMOS current equal to the NMOS
xPW out  in   sp   vdda sg13_lv_pmos w=8u    l=0.13u ng=4   $ load of the previous stage, drive far above 40 uA
xNW out  in   sn   vssa sg13_lv_nmos w=4u    l=0.13u ng=2   $ half the PMOS for a mid-rail threshold
xNC sn   vnc  vssa vssa sg13_lv_nmos w=6.4u  l=0.26u ng=1   $ 1.07x the master, 4x less gate than at l=1u
xNF sn   vnf  vssa vssa sg13_lv_nmos w=4.88u l=0.26u ng=1   $ 9.75x ifloor, about 20% of the total starving current at tt
.ends ring_inverter

* ------------------------------------------------------------------------------
* Stage with starved keeper latch
* ------------------------------------------------------------------------------

.subckt ring_stage a ab o ob vnc vnf vp vdda vssa
xA a  o  vnc vnf vp vdda vssa ring_inverter
xB ab ob vnc vnf vp vdda vssa ring_inverter

* keeper latch
xKP1 ob o  kp vdda sg13_lv_pmos w=0.5u  l=0.13u
xKN1 ob o  kn vssa sg13_lv_nmos w=0.3u l=0.13u
xKP2 o  ob kp vdda sg13_lv_pmos w=0.5u  l=0.13u
xKN2 o  ob kn vssa sg13_lv_nmos w=0.3u l=0.13u

* Keeper head and tail carry 1/8 of one inverter's starving current from
* both masters, so the keeper share stays at 12.5% at every corner and in
* overload (below the 20% that DR1 allows).
xKH kp vp  vdda vdda sg13_lv_pmos w=0.7u  l=0.26u   $ 1/8 of xPS
xKC kn vnc vssa vssa sg13_lv_nmos w=0.8u  l=0.26u
xKF kn vnf vssa vssa sg13_lv_nmos w=0.61u l=0.26u
.ends ring_stage

* ------------------------------------------------------------------------------
* Starving bias
* ------------------------------------------------------------------------------

.subckt ring_bias ictl ifloor vp vdda vssa
* The control master carries about the starving current of one inverter, so
* its gm charges the slaves' gates within a nanosecond. A master at a quarter
* of that current lagged by 5 to 15 ns, and because its gm follows the signal
* the lag turned into HD2 of -30 dBc at the test tone.
xMC ictl   ictl   smc  vssa sg13_lv_nmos w=6u   l=0.26u  $ 4.4 uA/um at the centre current

* The master alone is degenerated, so the slaves' current grows a little
* faster than ictl. That expansion offsets the ring's own compression (a fixed
* part of about 1.2 ns in every period) within 0.2 per volt of k2/k1 at every
* corner, and it needs no term of the transconductor to balance it.
xRMC smc  vssa   vssa rppd w=4u l=2.3u b=0               $ 150 Ohm, 4 mV at the centre current
xMF ifloor ifloor vssa vssa sg13_lv_nmos w=0.5u l=0.26u  $ same density as the control master at 1.1 uA

* PMOS copy of the total starving current
* The copy's drain (vp) falls while ictl rises with the current, so xYC
* compresses against the master (+0.9/V of k2/k1 in its current at tt). The
* copy's geometry stays that of the master, because a longer copy at equal
* current tracked worse. Instead the copy diode is degenerated, which expands
* the slaves' current by about as much.
xCC vp vp     scc vdda sg13_lv_pmos w=6u   l=0.26u    $ 48 uA, vp diode gm close to the slaves' current
xRCC vdda scc vssa rppd w=1u l=2.57u b=0              $ 667 Ohm, the first cut's 1 kOhm at 1.5x the current
xYC vp ictl   vssa vssa sg13_lv_nmos w=6u   l=0.26u    $ same as the master
xYF vp ifloor vssa vssa sg13_lv_nmos w=3u   l=0.26u    $ 6x the floor master
.ends ring_bias

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt ring ictl ifloor en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda vssa

* masters and PMOS copy
xB  ictl ifloor vp vdda vssa ring_bias

* stages, loop closed with a crossover
xS1 p7  p15 p0  p8  ictl ifloor vp vdda vssa ring_stage
xS2 p0  p8  p9  p1  ictl ifloor vp vdda vssa ring_stage
xS3 p9  p1  p2  p10 ictl ifloor vp vdda vssa ring_stage
xS4 p2  p10 p11 p3  ictl ifloor vp vdda vssa ring_stage
xS5 p11 p3  p4  p12 ictl ifloor vp vdda vssa ring_stage
xS6 p4  p12 p13 p5  ictl ifloor vp vdda vssa ring_stage
xS7 p13 p5  p6  p14 ictl ifloor vp vdda vssa ring_stage
xS8 p6  p14 p15 p7  ictl ifloor vp vdda vssa ring_stage

* start kick, stage 1 held apart while en is low
xEP enb en   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xEN enb en   vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xKL p0  enb  vssa vssa sg13_lv_nmos w=0.5u  l=0.13u    $ overrides a starved pull-up of 26 uA
xKH p8  en   vdda vdda sg13_lv_pmos w=1u    l=0.13u

.ends ring
