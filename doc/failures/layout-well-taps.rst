Cascode wells left floating
===========================

Failure
-------
The first LVS of the drawn Banba core found nine sg13_hv_pmos groups where the schematic has six.
Each cascode's well came out as a net of its own, not its source, so the six cascode fingers no
longer merged into XCA, XCB and XCO.

Cause
-----
ntap1 draws its Metal1 0.11 um inside the ends of its Activ when it is 10 um long, and 0.06 um
inside when it is 15 um long. The strap from the tap to the source pad reached 0.1 um into the
Activ, so it touched the mirror's taps and stopped 0.01 um short of the cascodes'.

Fix
---
The strap now overlaps the tap's Metal1 by 0.4 um at every finger length. The kit's DRC then
reported LU.a on the 30 um mirror fingers, whose drain end lay more than 20 um from the one tap,
so every finger has a tap at each end.
