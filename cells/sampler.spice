* ==============================================================================
* sampler.spice : StrongARM comparator with SR latch
* ==============================================================================

.subckt sampler inp inn clk q qb vdda vssa

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* The input pair is NMOS. At 0.52 V of gate-source voltage (the 0.57 V
* crossing less the tail drop) it carries 2 times the PMOS current per width
* and 2.4 times its fT at ss -40 C, and 1.5 times the current at ss 105 C.
* Evaluation on clk high then needs no inverted clock.
xm0  tail clk  vssa vssa sg13_lv_nmos w=2u    l=0.13u ng=2 $ tail switch, 10 mV drop in evaluation
xm1  xm   inp  tail vssa sg13_lv_nmos w=2u    l=0.13u ng=2 $ input pair, half the kick of 4u on a minimum buffer
xm2  xp   inn  tail vssa sg13_lv_nmos w=2u    l=0.13u ng=2 $ matched to xm1
xm3  outm outp xm   vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1 $ NMOS latch, small so the pair slews outm fast
xm4  outp outm xp   vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1 $ matched to xm3
xm5  outm outp vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ PMOS latch, equal to the NMOS for the 0.6 V crossover
xm6  outp outm vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ matched to xm5

* kick compensation
* The inputs hang on minimum phase buffers of about 350 kOhm at ss 105 C.
* Each gate gets a copy of the input device with drain and source on clk, so
* the channel that forms in the pair when the tail falls vanishes in the copy
* as clk rises, and the gate's common mode holds.
xm23 clk  inp  clk  vssa sg13_lv_nmos w=2u    l=0.13u ng=2 $ equal to xm1, channel charge tracks it over corners
xm24 clk  inn  clk  vssa sg13_lv_nmos w=2u    l=0.13u ng=2 $ matched to xm23

* precharge
xm7  outm clk  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ resets about 5 fF in 0.3 ns at ss -40 C
xm8  outp clk  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ matched to xm7
xm9  xm   clk  vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, clears 0.2 mV of memory at ff
xm10 xp   clk  vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 $ matched to xm9

* The tail is held at vdda in precharge. Left floating, it creeps up through
* the pair for tens of ns, and the kick then depends on the time since the
* last decision, which the copies cannot follow.
xm25 tail clk  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ charges the tail's 5 fF within the 2.5 ns low phase

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------

* outm and outp drive only these two equal inverters. A NAND latch on them
* loads the two sides by its state and shifts a 1 mV decision.
xm11 setq outm vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ 2x the NMOS, threshold near vdda/2
xm12 setq outm vssa vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ holds setq low in precharge
xm13 rstq outp vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ matched to xm11
xm14 rstq outp vssa vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ matched to xm12

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* NOR pair, set by setq when inp > inn. The set and reset devices are strong
* and the feedback devices weak, because the feedback only holds the state.
xm15 qb   setq vssa vssa sg13_lv_nmos w=1u    l=0.13u ng=1 $ set pull-down, drives qb and its 4 fF
xm16 qb   q    vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback hold, minimum
xm17 qb   q    nb   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 $ series pull-up, 2u is slower on gate load
xm18 nb   setq vdda vdda sg13_lv_pmos w=1u    l=0.13u ng=1 $ series pull-up, gated by setq
xm19 q    rstq vssa vssa sg13_lv_nmos w=1u    l=0.13u ng=1 $ matched to xm15
xm20 q    qb   vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 $ matched to xm16
xm21 q    qb   nq   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 $ matched to xm17
xm22 nq   rstq vdda vdda sg13_lv_pmos w=1u    l=0.13u ng=1 $ matched to xm18

.ends sampler
