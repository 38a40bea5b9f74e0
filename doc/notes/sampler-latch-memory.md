# Sampler memory from the SR latch

## 1 NAND latch on the StrongARM outputs

The first sampler drove a NAND SR latch directly from the StrongARM outputs. In the decision testbench at tt the second decision at 1 mV did not flip q, while it did at 10 mV, so the sampler kept more than 1 mV of memory of its previous decision.

The cause is the latch's load on the StrongARM outputs, which depends on the latch state. Each output drives a PMOS and an NMOS of one NAND. The capacitance that each gate presents as it turns on depends on whether that NAND's output is high or low, so the two outputs fall at different rates according to the previous decision. With the NMOS driven by the StrongARM moved to the bottom of the stack, the sampler followed 1 mV at tt and at ss and 105 C, but at tt it still decided against 0.2 mV of overdrive, in the direction that changed its state.

A latch that is still metastable when the StrongARM evaluates makes this worse. Coming from the metastable operating point, the NAND latch resolved during the first evaluation and coupled its swing through the gate-drain capacitance into the StrongARM outputs, so that a first decision at 10 mV of overdrive came out wrong at tt.

The fix is two equal inverters between the StrongARM outputs and a NOR SR latch. Both inverters sit at the same state during every precharge, so the StrongARM sees the same load on both sides whatever the previous decision. The inverters add one gate delay to rising q. With them the sampler decided in 1.165 ns at the slow corner at 105 C, and smaller StrongARM latch devices (0.6 um instead of 1 um), a NOR latch with weak feedback devices and a larger clock tree brought it to 1.064 ns.

## 2 Precharge of the internal nodes

Removing the precharge devices on the drains of the input pair shortened the decision at the slow corner at 105 C by about 0.11 ns. Those nodes then charge only to vdda less a threshold through the NMOS latch devices, and the level that they reach within the low phase depends on which side discharged last. After a 10 mV decision the sampler then failed to follow 0.2 mV of opposite overdrive at the fast corner at 105 C and at -40 C. Minimum precharge devices (0.15 um) were put back. They remove that memory, and the 0.11 ns is given up.

## 3 Checks

Both points were checked with variants of the decision testbench run in a scratch folder outside the sign-off configuration. They decide 10 mV of overdrive first and then 0.2 mV of the opposite sign. The sampler of that time (4 um input pair, floating tail) followed the second decision at tt (27 C), at ss (105 C and -40 C) and at ff (105 C and -40 C), and also decided 0.2 mV correctly on the first edge from the metastable operating point at tt and at ss and 105 C.

The sampler with the held tail, the kick copies and the 2 um input pair was checked again on the bank's own phase buffers. The scratch variant of the decision testbench put its second edge at 76 ns instead of 26 ns, because a 10 mV step settles on the minimum buffers with a time constant of about 6 ns. After -10 mV on the first edge, the sampler followed +0.2 mV on the second at ss and 105 C (0.200 mV at the input pair, rising q in 1.099 ns, falling q in 0.985 ns), at tt and 27 C (0.185 mV, 0.737 ns and 0.659 ns) and at ff and 105 C (0.200 mV, 0.475 ns and 0.419 ns). A second variant, the decision testbench with 0.2 mV in place of 1 mV, decided -0.2 mV correctly on the first edge from the metastable operating point and +0.2 mV on the second at ss and 105 C (1.099 ns and 0.985 ns). The cold corners were not repeated.
