Core support relaxation
=======================

Failure
-------
A reworked core support was built to answer R19, R20 and R23 together: rppd detectors in place of
rhigh (det and dq from one cascoded tap, doc from an uncascoded tap for the over-current test), a
supply check that compares a share of vdd with doc, vbg held at ground until core_ok, and the
buffer's pass device held off until its bias arrives. On the core alone it passed its own checks.
In the whole reference it never settles. On a 10 us ramp at typ (schematic, a 58 us transient of
the whole reference with pair 0 in the loop and the comparator off) core_ok never rises: vg swings
between 1.6 and 2.6 V with a period near 20 us, va between −0.40 and 0.61 V, and doc between 0.1
and 2.9 V.

Cause
-----
The start-up pulls vg down hard until the current test passes, and the core overshoots past the
over-current point before the loop takes over. The over-current test then turns on the 20 uA
pull-up XPK, which drops the current below the start-up's release, and the cycle starts again.
Every action on vg is on or off, and each is several times stronger than the error amplifier
against the 24.6 pF on vg, so nothing damps the cycle. With the new error amplifier the overshoot
at the end of the ramp is larger than on the core alone, where the first tests ran.

Fix
---
Not fixed yet. The reference keeps the previous core support and output buffer, whose start-up
settles (core_start), and the rework stays on its own branch of the history. R19 (buffer held off),
R20 (rhigh replaced) and R23 (supply check near 2.6 V) stay open in signoff/pending. A fix needs a
proportional over-current clamp, or a pull-up that lets go above the start-up's release, so that the
two tests cannot pass the core back and forth.
