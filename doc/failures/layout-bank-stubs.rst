First checks of the drawn bank and amplifier
============================================

Failure
-------
The first DRC of the candidate bank found NW.e1 at both ends of the tie strips, and M2.b and
V2.a on the pairs' db track under pairs 2, 4 and 6. The first LVS of the error amplifier found
two sg13_hv_pmos groups fewer than the schematic, with ib and vmid each missing a source.

Cause
-----
The NWell around a group stood 0.5 um beyond its ntap1 strips, and the kit wants 0.62 um inside
the thick-oxide marker. Each drain switch sat at a fixed offset under its pair, so XCB's drain
stub landed 0.5 um from a B finger's drain stub of the same net, and the two stubs and their
Via2 cuts overlapped. In layout/error_amp.py XPV and XPD had their source on the diode's own
net in place of vdd.

Fix
---
The well stands 0.8 um beyond the strips. Every switch now sits under the gate of a pair finger,
whose own stubs are 0.94 um to each side, so a switch's drain stub never meets a pair stub. XPV
and XPD take vdd as their source. Both blocks then passed DRC and LVS.
