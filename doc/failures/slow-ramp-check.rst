Same-die check on the 1 ms ramp
===============================

Failure
-------
A choice die runs its DC contests in one ngspice and its power-up transient in another, and the die
runner checks that both drew the same die: the transient's VREF with pair 0 forced, 6 us before the
first contest, must match the DC die's closed loop of pair 0 within 0.1 mV. On the normal 10 us ramp
the two agree to 0.021 to 0.030 mV. On the 1 ms ramp with rst_n released at 5 us, both seeded dies
of the typical corner stopped at that check, 0.249 and 0.250 mV apart (sign-off run of a8bf511).

Cause
-----
On the slow ramp the first contest comes at about 850 us, while the supply still rises at
3.3 V/ms, near 2.8 V. The first guess was the supply itself. The DC die solved at the transient's
supply of that moment (2.782 V) gave 605.436 mV against the transient's 605.684 mV, still 0.248 mV
apart (`signoff sim signoff/piesel.toml choice_slow_ramp --corner typ --samples 2`, die 1), while
the same DC loop at 3.3 V gives 605.435 mV, within 1 uV of it. So the difference is the rise itself:
the ramp moves VREF by about a quarter of a millivolt while it lasts, which no DC state holds.

Fix
---
When the supply at the forced pair's sample differs from the corner's by more than 1 mV, the die
runner checks the same die at the end instead: the transient's chosen pair in the DC loop at the
corner's supply against the transient's mean VREF of its last 20 us (piesel/die.py, choice()).
Both slow-ramp dies then agree within 0.022 mV (600.204 against 600.225 mV, and 598.165 against
598.186 mV), choose the rule's pair, end at 600.2 and 598.2 mV and hold their first contest at
2.80 and 2.83 V (same run, schematic). The normal ramp keeps the forced-pair check.
