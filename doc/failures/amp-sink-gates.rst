Error amplifier dead after a supply ramp
========================================

Failure
-------
After a 10 us supply ramp the error amplifier did nothing for about 20 us. vg stayed where the
start-up left it, so vbg sat at 648 mV (typ, +1.6 mV offset) and 720 mV (fast) until about 31 us,
and when the amplifier came back it first pulled vg the wrong way, to a second peak of 691 mV
(typ) and 742 mV (fast). core_start's settle_us was 30.2 us at typ against the row's 50 us
(core_start, schematic, before the fix).

Cause
-----
The folding sinks' gate line nr carries some 10,000 um2 of gates and is charged by the 1 uA
replica diode XNR alone, so it rose at about 0.03 V/us once the core's current flowed. Until the
sinks conducted, the tail drove both folding nodes and the tail itself towards vdd. The load
gate line pl, 1,600 um2 of gates fed by the 1 uA output branch, then came down just as slowly,
and while the loads were still off the output branch pulled eaout and vg down.

Fix
---
Tried and taken out again. Two small followers, XFA from vdd and XFB from pl, drove nr while a
folding node sat a threshold above it. They charged nr from the supply and moved charge from pl
into nr, and they turned off once the sinks took the tail's current. In operation the folding
nodes sit some 0.4 V below nr, so both were off, and the settled vbg was unchanged to 0.01 mV at
typ, slow and fast. settle_us on the 10 us ramp fell to 5.9 and 6.0 us at typ (both offsets),
18.8 and 18.6 us at slow and 10.0 and 5.1 us at fast (sign-off run of 73cc477 on a clean clone,
schematic, with the buffer's hold of doc/failures/buffer-hold.rst beside them).

In that run fast choice die 2 never raised ready: core_ok fell from 26.9 to 37.0 us and again for
1.4 us at 267.4 us, during the contests, and the logic started the selection again each time. At
fast the core_ok test sits at about 98% of the final current, so a small disturbance of va or of
the core's current trips it. The followers and the hold went out together, since there was no
time left to tell which of them disturbs the core, and the amplifier keeps its 20 us wake-up. A
fix needs the followers with a core_ok test that has more margin at fast.
