Amplifier block bench stalled on the extracted netlist
======================================================

Failure
-------
The first amp_alone bench stepped ib from 0.2 to 3 times the design current with ``alterparam``
and ``reset``, and solved two operating points at each step, as benches/amp_range.sp does. On the
schematic it ran in about a second at every corner. On the extracted error_amp at slow, each
operating point needed dynamic gmin stepping, and the point at twice the current had not
converged after ten minutes.

Cause
-----
``reset`` throws the last solution away, so every step starts from zero. The extracted netlist
holds 278 rppd strips in series chains (each an r3_cmc with its own substrate junction and
thermal node) and about 2,500 wiring capacitors, where the schematic has eight resistors, and
from zero at -40 C the solver needed gmin stepping for every point.

Fix
---
The bench now makes every bias a controlled source of one voltage, Vk, and sweeps it with ``dc``
from the design current up to 3 times and down to 0.2 times, so that each point starts from the
one before. The three corners of the extracted netlist then take about four minutes with two
cores, and the schematic's figures are unchanged to five digits.
