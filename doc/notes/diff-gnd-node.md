# Monitored ground shorted by its own name

## 1 What failed

The first input bench of the revision gave a pass-band gain of 1.1e-8 from gnd to vgb, while rail to vga gave 0.987. The AC source on the gnd input reached nothing.

## 2 Cause

ngspice takes a node named gnd as its global ground, node 0, inside subcircuits too. The top netlist's port gnd, and every bench node of that name, was therefore tied to ground, and the second input network was driven from a short.

## 3 Fix

The monitored domain's ground is the port gnd_mon in cells/liaripple_diff.spice and in every bench of the revision. The input bench then gave 0.987 and 9.94 kHz for both inputs at tt.
