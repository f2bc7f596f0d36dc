Buffer hold-off and core_states
===============================

Failure
-------
R19: before the core's current test passes, the output buffer's pass device follows the supply, and
vref reaches 2.65, 2.02 and 2.94 V on the 10 us ramp at typ, slow and fast (core_start, schematic).

A PMOS switch from vdd to the pass device's gate, driven by core_ok (w = 1 um, l = 0.5 um, in
output_buffer_amp with core_ok as a new port), was tried on its own, with the core support as it is.
On the 10 us ramp at typ it held vref below 352 mV until core_ok, but the peak only fell to 698 mV
(+1.6 mV offset) and 711 mV (−1.6 mV), against the row's 660 mV: after core_ok, vref follows vbg,
which overshoots by itself while the core settles (vbg 679 mV at 11 us, 658.6 mV from 12 to 30 us
and 698 mV at 33.7 us, before it settles near 590 mV). The −1.6 mV run also stopped at 10.1 us
with a timestep too small, and ran through with a 10 TOhm shunt from every node. The typical
power-up kept its figures (599.68 mV, pair 2, 303.0 us, 101.47 uA). But core_states found no
operating point in any of its twelve runs, each failing at its first closed loop, where Newton's
method meets the switch's edge at core_ok; with en tied to vdd the same deck ran, and with the
switch at l = 4 um the closed loop converged but three points of its sweeps did not. (Scratch runs
of signoff sim on the working tree, schematic.)

Cause
-----
The hold acts at core_ok, but the peak that remains is the core's own overshoot after core_ok, and
a hard switch on a node of the buffer's loop gives the DC sweeps that cross core_ok's edges a step
that Newton's method cannot follow.

Fix
---
Not fixed. The switch is taken out again, and vref_peak stays open in signoff/pending. A fix needs
the core to settle without overshoot before the buffer follows it, or a hold that lasts past the
core's settling, and a hold whose DC transfer is smooth enough for core_states.
