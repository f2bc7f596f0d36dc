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
Two small followers, XFA from vdd and XFB from pl, drive nr while a folding node sits a threshold
above it. They charge nr from the supply and move charge from pl into nr, and they turn off once
the sinks take the tail's current. In operation the folding nodes sit some 0.4 V below nr, so
both are off, and their equal gate loads keep the folding nodes matched. The settled vbg is
unchanged to 0.01 mV at typ, slow and fast. settle_us on the 10 us ramp fell to 7.3 and 7.4 us
at typ (both offsets), 9.4 and 16.5 us at slow and 11.0 and 10.6 us at fast (core_start, signoff
sim of the working tree, schematic).
