# Input network settling at power-up

## 1 What failed

In the first startup run (`signoff sim signoff/liaripple.toml startup --corner tt`, schematic) the scenarios with
the rail ramping together with vdda or after it never reached full swing within 180 ns. vg stood 0.45 V above vb
when en rose, so the main PMOS was nearly off, ictl was pulled to ground and the ring ran below its floor frequency.

## 2 Cause

The settle switch across R_b was closed, but the rail's 1.2 V step pushed C_in's charge (17 pC) through it into vb,
which held only 10 pF of decoupling on a 45 kOhm divider. vg and vb therefore moved together and returned to vdda/4
with a time constant of about 1.1 us. The switch itself (2 um NMOS) was also slew-limited near 0.9 V.

## 3 Fix

A 300 Ohm copy of the divider now holds vb while en is low, drawing 0.75 mA only in that state, and the switches
across R_b are 10 um wide. Each leg's resistor is short by its switch's resistance, so both dividers give the same
vb within 0.2 mV at tt and within 6 mV at ss and ff. A scratch transient of ripple_input alone (schematic, tt, both
supplies ramped in 20 ns, a deck outside the repository) gave vg - vb of 11 mV 20 ns after the ramp and 3 mV after 30 ns.

A second failure followed. When en rose, the upper leg (PMOS) opened before the lower leg (NMOS behind the enable
inverter), so the lower leg alone pulled vb down by 31 mV in under a nanosecond. The upper leg's gate is now driven
through a second inverter, so it opens last. The step is then +20 mV, which decays with R_b C_in and leaves the ring
well inside its range.

## 4 Start-up sequence

en must stay low for 30 ns after both supplies have settled, so the startup bench raises it then. With that
sequence the startup bench at tt gave 46 ns in the worst of its four scenarios (schematic,
`signoff sim signoff/liaripple.toml startup --corner tt`, the blocks of commit f831746).
