Timestep failures in the power-up transients
============================================

Failure
-------
The whole-reference transients stop on some dies with "Timestep too small", always reported on
the first unit of the 1x npn13G2 array, within about 20 us of the end of the 10 us supply ramp,
where the amplifier leaves its rail in one fast step, or in the slow ramp's range of 1.2 to 1.9 V,
where the core cycles between its over-current pull-up and the starved amplifier. The nominal
power-up at typ runs through; seeded dies and other corners do not always.

Each setting below was tried on the decks of the dies that had failed, as written by the die
runner, cut short past the point of failure (schematic, batch ngspice, one thread).

.. list-table::
   :header-rows: 1

   * - Solver and options (reltol 1e-3 unless given)
     - Result
   * - KLU, ngspice's tolerances, largest step 1 us
     - typ die 1 stops at 29 us, the slow corner's nominal power-up at 7.2 us
   * - KLU, largest step 100 ns
     - typ die 2 stops at 1.87 us; itl4 = 40 does not help
   * - KLU, reltol 1e-4
     - typ die 2 runs to 45 us (100 s)
   * - default solver
     - typ die 2 runs to 45 us (105 s), typ die 1 stops at 5.96 us
   * - default solver, vntol 10 uV, abstol 10 pA
     - typ dies 1 and 2 to 45 us (140 s); the slow-ramp dies to 620 us (300 s); but the slow
       corner's nominal power-up stops at 10.3 us and slow die 2 at 7.2 us (sign-off run of
       e261713, stopped before its end)
   * - KLU, vntol 10 uV, abstol 10 pA
     - typ die 2 runs to 45 us (60 s), typ die 1 stops at 5.96 us
   * - KLU, vntol 10 uV, abstol 10 pA, rshunt 100 GOhm
     - typ dies 1 and 2 to 45 us (81 s), but the forced pair's vref moves 2.1 mV, since each
       unit carries only 1 to 11 nA
   * - KLU, vntol 10 uV, abstol 10 pA, rshunt 10 TOhm
     - typ dies 1 and 2 to 45 us (51 and 66 s), the slow-ramp dies to 620 us (270 s), the slow
       corner's nominal power-up and slow die 2 to 25 us

Fix
---
The power-up deck takes the last setting. In the sign-off run of a8bf511 the forced pair's vref
of the choice dies differs from the DC die's by 0.021 to 0.030 mV, within the bench's 0.1 mV
check, and slow die 1 still stops, at 13.1 us. It counts as a failed die, and survivor_choice and
choice_startup stay open at slow in signoff/pending. core_start runs with the default solver, vntol
10 uV and abstol 10 pA, with which its twelve runs finish. The cause inside the npn13G2 model was
not found. It is likely the same limit cycle in the units' substrate nodes that stops Newton's
method at the hot operating points of a die (doc/failures/die-operating-points.rst).

Longer steps on the 1 ms ramp
-----------------------------
core_start's 1 ms ramps take the most time of the sign-off's transients (26 minutes at slow), at
a largest step of 100 ns. The slow corner's run with the +1.6 mV offset was tried at 1 us and at
200 ns (`signoff sim` of a copy of the deck, schematic): both stop with "Timestep too small" at
403 us, where the supply passes 1.09 V, again on the first unit of the 1x array. The deck keeps
100 ns. The unit npn13G2 that finds no operating point at a fixed low voltage at 105 C is shown in
doc/failures/die-operating-points.rst; a step that moves its bias far at low current likely meets
the same trouble.

Slow die 1 at a finer step
--------------------------
Slow die 1's choice transient stops at 13.08 us, on the first unit of the 1x array. On a deck of
the same die with the buffer's hold-off switch (doc/failures/buffer-hold.rst, since taken out) it
stopped at 7.19 us instead, and that deck was run again with one setting changed each time (batch
ngspice, one thread, schematic): Sparse 1.3 in place of KLU, a gmin of 10 pS, itl4 = 100 and a
vntol of 1 uV all stopped at 7.19 us, trapezoidal integration at 7.28 us, and a largest step of
20 ns in place of 100 ns ran to the end (782 s of analysis).

Fix
~~~
The die runner runs a choice transient that stops with a timestep too small once more, at a
largest step of 20 ns (piesel/die.py, FINE_STEP); every other die keeps 100 ns. Slow die 1 then
runs through: 762 s of analysis against 64 s up to its stop at 100 ns, the logic picks pair 1, the
pair that the rule picks from the die's DC contests, its forced-pair VREF is 0.029 mV from the DC
die's, and its start-up is 320.0 us (`signoff sim signoff/piesel.toml choice choice_slow_ramp` on
aaf6abe, schematic, 847 s of CPU time for the die). survivor_choice and choice_startup are met at
typ, slow and fast in that run, each of the six dies matching.

The buffer's hold and the amplifier's followers
-----------------------------------------------
With the buffer's hold and the error amplifier's followers added, the sign-off run of e91377c on a
clean clone lost three runs the same way, again on the first unit of the 1x array: core_start at
typ with +1.6 mV at 5.84 us of the 10 us ramp, core_start at typ with −1.6 mV at 345 us of the
1 ms ramp, and fast choice die 1 at 131.0 us, at a contest's edge, with the 100 ns and then the
20 ns largest step. The core was still off in both core_start runs.

On copies of those run folders (schematic, batch ngspice, one thread), an itl4 of 100, a gmin of
1e-14 and maxord 2 stopped at the same points. A 50 ns largest step carried the typical 10 us run
through but stopped slow −1.6 mV at 7.28 us, which had run through at 100 ns. A 0.1 fF capacitor
from every node to ground (cshunt = 1e-16) carried both typical runs and the fast choice die
through, but stopped slow +1.6 mV at 9.52 us of the 10 us ramp and typical −1.6 mV at 345 us of
the 1 ms ramp. The trapezoidal method carried all six 10 us runs through.

The sign-off run of 73cc477 took the trapezoidal method for core_start, whose twelve runs all gave
values, and ran fast choice die 1 a third time with the capacitive shunt, which carried it
through. The hold and the followers were then taken out again (doc/failures/buffer-hold.rst), and
core_start went back to Gear's method, with which the circuits without them had run through. The
choice bench keeps the third attempt with the capacitive shunt for a die that stops at both steps.
A capacitor changes no operating point, so the comparison with the DC die holds.
