Buffer hold-off and the DC decks
================================

Failure
-------
R19: before the core's current test passes, the output buffer's pass device follows the supply, and
vref reached 2.65, 2.02 and 2.94 V on the 10 us ramp at typ, slow and fast, and 0.64, 1.60 and
0.61 V on the 1 ms ramp (core_start, schematic).

Four holds were tried, each on the pass device's gate.

1. A PMOS switch from vdd to the gate, driven by core_ok (w = 1 um, l = 0.5 um, core_ok as a new
   port of output_buffer_amp), with the core support as it is. On the 10 us ramp at typ it held vref
   below 352 mV until core_ok, but the peak only fell to 698 mV (+1.6 mV offset) and 711 mV
   (−1.6 mV): after core_ok vref follows vbg, which overshoots by itself while the core settles
   (679 mV at 11 us and 698 mV at 33.7 us). core_states found no operating point in any of its
   twelve runs, each failing at its first closed loop; with the switch's gate tied to vdd the
   same deck ran, and with l = 4 um the closed loop converged but three points of its sweeps did not.
2. A hold released once the buffer's own bias has flowed for a while (the last form below), with its
   release path also switched by core_ok. core_states at typ found no operating point in any of its
   four runs: each failed at the sweep's first point after the walk to −40 or 105 C. With the
   switch's gate tied to vdd, or with the hold's output disconnected, the same run converged.
3. The same bias hold, with a PMOS pair that kept it on while vinp exceeded vdd / 3, so that a
   core in its high-current state below 1.8 V could not reach the pin. core_states at typ failed at
   2.7 V (−40 and 105 C, two of four runs), and still did with nodesets for the new nodes and with
   the divider at w = 1 um.
4. The bias hold with a long diode (w = 0.5 um, l = 20 um) in its release path, meant to keep the
   hold on below about 2 V of supply. At slow and −40 C the diode sat at only 0.62 V with the hold's
   small current, and the hold let go at 1.24 V of supply, as with a short diode.

(core_states and core_start runs of scratch copies of the signoff sim run folders, schematic.)

Cause
-----
A hold driven by a comparison with a sharp edge (core_ok, or vinp against a share of vdd) switches
the buffer between two states that are far apart, and Newton's method meets that edge whenever it
wanders past it, in the walk to another temperature as much as in the sweeps. The core's
overshoot after core_ok was longer than it had to be, because the error amplifier was dead for
20 us after the ramp (doc/failures/amp-sink-gates.rst). On the 1 ms ramp at slow the core sits in a
high-current state from about 1.2 to 1.7 V of supply, with vbg up to 1.11 V, because the error
amplifier has no headroom there, and every hold that lets go on the bias alone lets go inside it.

Fix
---
Not fixed. The last form was the bias hold alone (XH1 to XH6, XHD and a 2.4 pF XCH in
output_buffer_amp), beside followers that wake the error amplifier after a ramp
(doc/failures/amp-sink-gates.rst). In the sign-off run of 73cc477 on a clean clone (schematic) it
held vref_peak to 594.6, 606.4 and 597.4 mV on the 10 us ramp at typ, slow and fast and to 635.1
and 587.5 mV on the 1 ms ramp at typ and fast, and core_states found exactly one state in all
twelve runs after the nodesets were written again with the hold's nodes. On the 1 ms ramp at slow
the hold let go near 1.48 V of supply, inside the core's high-current state, and vref reached
1.60 V. In the same run fast choice die 2 never raised ready, because core_ok dropped during its
contests, so survivor_choice and choice_startup lost a value at fast. Both circuits were taken out
again, and vref_peak stays in signoff/pending. A fix needs a core_ok test with more margin at fast
and a hold that stays on until about 1.8 V at slow.
