* model ring mismatch : stage spacing of the ring with device mismatch

* ==============================================================================
* ring_mismatch.sp : delay deviations of the ring under mismatch
* ==============================================================================

* The ring alone, fed by bench currents through high impedance as in the
* ring's start-up bench and loaded by the phase buffers. The model bench runs
* it with the kit's mismatch sections and a fixed seed, and reads where each
* buffered phase b(k) crosses b(k+8) over the last 60 ns.

.options reltol=1e-3

vdd    vsup   0      {vdd}
rdd    vsup   vdda   0.5
ictl   vdda   ictl   24u
rctl   vdda   ictl   10meg
iflr   vdda   ifloor 1u
rflr   vdda   ifloor 10meg
ven    esrc   0      pwl(0 0 2n 0 3n {vdd})
ren    esrc   en     1k

xring  ictl ifloor en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vdda 0 ring

xb0    p0   b0   vdda 0 sampler_inverter
xb1    p1   b1   vdda 0 sampler_inverter
xb2    p2   b2   vdda 0 sampler_inverter
xb3    p3   b3   vdda 0 sampler_inverter
xb4    p4   b4   vdda 0 sampler_inverter
xb5    p5   b5   vdda 0 sampler_inverter
xb6    p6   b6   vdda 0 sampler_inverter
xb7    p7   b7   vdda 0 sampler_inverter
xb8    p8   b8   vdda 0 sampler_inverter
xb9    p9   b9   vdda 0 sampler_inverter
xb10   p10  b10  vdda 0 sampler_inverter
xb11   p11  b11  vdda 0 sampler_inverter
xb12   p12  b12  vdda 0 sampler_inverter
xb13   p13  b13  vdda 0 sampler_inverter
xb14   p14  b14  vdda 0 sampler_inverter
xb15   p15  b15  vdda 0 sampler_inverter

.include cells/sampler_bank.spice

.control
set wr_singlescale
set wr_vecnames
save v(p0) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)
+    v(b12) v(b13) v(b14) v(b15) v(vdda)
tran 20p 120n
wrdata ring_mismatch.txt v(p0) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9)
+      v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(vdda)
.endc

.end
