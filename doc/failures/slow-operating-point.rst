No operating point at the slow corner from the typical nodesets
===============================================================

Failure
-------
With the error amplifier resized for a small rest offset, core_loop at the slow corner (ss, 2.7 V,
-40 C) found no operating point by Newton's method, gmin stepping or source stepping, and
ngspice's transient operating point still ran after 19 minutes. The first landing's amplifier converged there by
dynamic gmin stepping, and it too failed at the typical corner at -40 C and 2.7 V.

Cause
-----
The benches start from one nodeset file, written at the typical corner. At the slow corner va,
vb and the tail sit 0.12 V and 0.25 V above their nodesets and vcas 0.75 V below, so Newton's
method does not converge, and whether the gmin steps that follow recover depends on where it
stopped. Changing the output branch's 60 kOhm resistor to 40 kOhm alone turns the failure into
a success, so no device size fixes it.

Fix
---
The same deck with nodesets taken from the slow corner's own solution (reached by a dc temp
sweep from 27 C, where it converges) solves at once and gives a phase margin of 82.4 degrees.
`make nodesets` now sweeps the load at all three corners and writes one set of nodesets for
each, chosen by the corner's vdd_logic, and core_loop, load and tempco converge at the slow
corner without stepping. A crossing run at -40 C outside the slow corner still starts from the
typical set.
