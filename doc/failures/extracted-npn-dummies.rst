Operating point lost with the extracted core
============================================

Failure
-------
The tempco bench of the whole reference, run with the extracted Banba core, did not finish in
30 minutes at typ. ngspice's operating point failed through gmin and source stepping and then
crawled through its transient start. The same bench on the schematic solves its first point at
once from the nodesets.

Cause
-----
Magic's netlist keeps the 196 dummy npn13G2 of the array's ring, each with collector, base and
emitter on vss. ngspice's VBIC needs gmin stepping for even one such device (with self-heating
on, it also reports a NaN in its temperature limiting), and in the whole reference the stepping
fails. The extracted units also lost the schematic's selft=0. Leaving the dummies out, the same
deck solved its operating point in 28 s.

Fix
---
``make extract`` writes the netlist that the core's configuration simulates
(build/layout/banba_core_pex.spice) from Magic's, without the shorted dummies and with every unit
at selft=0. A shorted dummy carries no current and its junctions have no voltage across them, so
nothing else changes. signoff checks that this netlist matches the schematic and holds Magic's
capacitance.
