Block bench of the core at the rail
===================================

Failure
-------
The first core_alone bench closed the loop with a linear controlled source from vb − va to vg.
On the schematic its operating point put vbg at 3.16 V, while the extracted netlist found 600 mV.
Its probes of the mirror's drain current (@n.xcore.xma...) also failed on the extracted netlist,
whose devices are renumbered.

Fix
---
The stand-in amplifier moves vg by at most 0.3 V around its rest 1.1 V below vdd, and the bench
gives nodesets near the operating point. The core's current is read from the supply, and the
low-current check uses vbg against 600 mV, which is what the branch-current ratio reduces to in
a mirror of equal branches.
