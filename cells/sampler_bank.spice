* ==============================================================================
* sampler_bank.spice : sixteen phase samplers with buffers and clock
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

.subckt sampler_inverter a y vdda vssa wn=0.15u wp=0.3u
* minimum widths by default, PMOS 2x for a mid-rail threshold
xmn y a vssa vssa sg13_lv_nmos w={wn} l=0.13u ng=1
xmp y a vdda vdda sg13_lv_pmos w={wp} l=0.13u ng=1
.ends sampler_inverter

* ------------------------------------------------------------------------------
* Clock tree
* ------------------------------------------------------------------------------

* The decision testbench instantiates this same tree with sixteen sampler
* loads, so its clock edge is the bank's own.
.subckt sampler_clock clk ck vdda vssa
xw0 clk vssa cparasitic c=2f                              $ pad to first stage
x1  clk ck1  vdda vssa sampler_inverter wn=2u wp=4u       $ fan-out 5, 9 fF on the 50 Ohm source
xw1 ck1 vssa cparasitic c=2f                              $ local
x2  ck1 ck   vdda vssa sampler_inverter wn=10u wp=20u     $ fan-out 2 into 85 fF, half size is 25 ps slower at ss
xw2 ck  vssa cparasitic c=25f                             $ spine along 16 samplers
.ends sampler_clock

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------

.subckt sampler_bank p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 clk
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdda vssa

* phase buffers
* Every ring phase sees one minimum inverter, so sampler kickback and the
* 200 MHz supply current stay off the ring nodes.
xb0  p0  b0  vdda vssa sampler_inverter
xb1  p1  b1  vdda vssa sampler_inverter
xb2  p2  b2  vdda vssa sampler_inverter
xb3  p3  b3  vdda vssa sampler_inverter
xb4  p4  b4  vdda vssa sampler_inverter
xb5  p5  b5  vdda vssa sampler_inverter
xb6  p6  b6  vdda vssa sampler_inverter
xb7  p7  b7  vdda vssa sampler_inverter
xb8  p8  b8  vdda vssa sampler_inverter
xb9  p9  b9  vdda vssa sampler_inverter
xb10 p10 b10 vdda vssa sampler_inverter
xb11 p11 b11 vdda vssa sampler_inverter
xb12 p12 b12 vdda vssa sampler_inverter
xb13 p13 b13 vdda vssa sampler_inverter
xb14 p14 b14 vdda vssa sampler_inverter
xb15 p15 b15 vdda vssa sampler_inverter

* buffered phase wiring
xwb0  b0  vssa cparasitic c=2f
xwb1  b1  vssa cparasitic c=2f
xwb2  b2  vssa cparasitic c=2f
xwb3  b3  vssa cparasitic c=2f
xwb4  b4  vssa cparasitic c=2f
xwb5  b5  vssa cparasitic c=2f
xwb6  b6  vssa cparasitic c=2f
xwb7  b7  vssa cparasitic c=2f
xwb8  b8  vssa cparasitic c=2f
xwb9  b9  vssa cparasitic c=2f
xwb10 b10 vssa cparasitic c=2f
xwb11 b11 vssa cparasitic c=2f
xwb12 b12 vssa cparasitic c=2f
xwb13 b13 vssa cparasitic c=2f
xwb14 b14 vssa cparasitic c=2f
xwb15 b15 vssa cparasitic c=2f

* clock
xclock clk ck vdda vssa sampler_clock

* samplers
* The buffers invert, so sampler k takes the buffered p[k+8] on inp to give
* ph[k] = 1 while p[k] is high.
xs0  b8  b0  ck ph0  phb0  vdda vssa sampler
xs1  b9  b1  ck ph1  phb1  vdda vssa sampler
xs2  b10 b2  ck ph2  phb2  vdda vssa sampler
xs3  b11 b3  ck ph3  phb3  vdda vssa sampler
xs4  b12 b4  ck ph4  phb4  vdda vssa sampler
xs5  b13 b5  ck ph5  phb5  vdda vssa sampler
xs6  b14 b6  ck ph6  phb6  vdda vssa sampler
xs7  b15 b7  ck ph7  phb7  vdda vssa sampler
xs8  b0  b8  ck ph8  phb8  vdda vssa sampler
xs9  b1  b9  ck ph9  phb9  vdda vssa sampler
xs10 b2  b10 ck ph10 phb10 vdda vssa sampler
xs11 b3  b11 ck ph11 phb11 vdda vssa sampler
xs12 b4  b12 ck ph12 phb12 vdda vssa sampler
xs13 b5  b13 ck ph13 phb13 vdda vssa sampler
xs14 b6  b14 ck ph14 phb14 vdda vssa sampler
xs15 b7  b15 ck ph15 phb15 vdda vssa sampler

* output loads
* Each ph carries its wire and the next stage's input, and its qb the same,
* so both latch nodes stay balanced.
xwq0  ph0  vssa cparasitic c=4f
xwq1  ph1  vssa cparasitic c=4f
xwq2  ph2  vssa cparasitic c=4f
xwq3  ph3  vssa cparasitic c=4f
xwq4  ph4  vssa cparasitic c=4f
xwq5  ph5  vssa cparasitic c=4f
xwq6  ph6  vssa cparasitic c=4f
xwq7  ph7  vssa cparasitic c=4f
xwq8  ph8  vssa cparasitic c=4f
xwq9  ph9  vssa cparasitic c=4f
xwq10 ph10 vssa cparasitic c=4f
xwq11 ph11 vssa cparasitic c=4f
xwq12 ph12 vssa cparasitic c=4f
xwq13 ph13 vssa cparasitic c=4f
xwq14 ph14 vssa cparasitic c=4f
xwq15 ph15 vssa cparasitic c=4f
xwqb0  phb0  vssa cparasitic c=4f
xwqb1  phb1  vssa cparasitic c=4f
xwqb2  phb2  vssa cparasitic c=4f
xwqb3  phb3  vssa cparasitic c=4f
xwqb4  phb4  vssa cparasitic c=4f
xwqb5  phb5  vssa cparasitic c=4f
xwqb6  phb6  vssa cparasitic c=4f
xwqb7  phb7  vssa cparasitic c=4f
xwqb8  phb8  vssa cparasitic c=4f
xwqb9  phb9  vssa cparasitic c=4f
xwqb10 phb10 vssa cparasitic c=4f
xwqb11 phb11 vssa cparasitic c=4f
xwqb12 phb12 vssa cparasitic c=4f
xwqb13 phb13 vssa cparasitic c=4f
xwqb14 phb14 vssa cparasitic c=4f
xwqb15 phb15 vssa cparasitic c=4f

* decoupling
* Four 40 um squares (9.6 pF) supply the bank's charge of about 1.0 pC per
* clock with 0.1 V of droop when the supply wiring gives none of it.
xc0 vdda vssa cap_cmim w=40u l=40u
xc1 vdda vssa cap_cmim w=40u l=40u
xc2 vdda vssa cap_cmim w=40u l=40u
xc3 vdda vssa cap_cmim w=40u l=40u

.ends sampler_bank
