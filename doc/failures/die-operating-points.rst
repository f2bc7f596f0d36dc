Operating points of a mismatch die
==================================

Failure
-------
A mismatch die (typical corner, seed 1) took minutes for each contest's operating point, and its
comparator turn-on ran for more than ten minutes, so the 90 dies of the mismatch set could not fit
in a sign-off run. ngspice's own timing (``rusage all``) put 80 of the 81 s of one contest's
16 iterations in the matrix load. The die wrote a nodeset for every node of its last solution,
4,888 of them, 4,608 of which are the substrate and thermal nodes inside the 2,304 unit npn13G2.
The same operating point with only the other 280 nodesets took 4.9 s at 16 iterations with the
same i(vhold), so the load time grows with the number of nodesets (the ngspice source was not
read to confirm where).

Stepping the survivor's loop over temperature by operating points under ``option temp``, each
starting from the previous step's nodesets, then fell into the high-current state (VREF 894 mV,
the core at 149%) between 97.25 and 97.5 °C on the same die, with either pair 0 or pair 1 in the
loop, in steps of 25, 5 or 0.25 °C, and also when starting from the 27 °C solution. No node's slope
grew towards the jump, and a batch ``dc temp`` sweep of the same die in 1.3 °C steps stayed in
the normal state to 105 °C (VREF 601.78 mV at 103.7 °C), so the jump is Newton's method from
nodesets, not a fold of the circuit. A ``dc temp`` sweep in the shared ngspice library crashes
(a segmentation fault in libngspice on the kit's npn13G2).

Fix
---
The die's nodesets keep only the ports and the nodes above the unit transistors (280 entries),
and its deck uses KLU, as the transient benches do: the same contest's operating point took
1.8 s at 15 iterations with KLU and the comparator's turn-on 21 s, with i(vhold) equal to four digits.
The temperature sweep runs as the tempco bench's does, ``dc temp`` outward from the corner's
temperature in steps of at most 13 °C, in a batch ngspice of the same deck, seed and logic
levels; the die fails when the sweep's VREF at the corner's temperature differs from the shared
library's closed loop by more than 0.1 mV, or when any point leaves 90% to 110% of the core's
expected current.

Fast corner
-----------
At the fast corner (ff, 3.6 V, 105 °C) every contest's operating point of dies 1 and 2 needed 900
to 1,350 iterations of dynamic gmin stepping, even from the nodesets of the same state, and die 1
used 15 minutes of CPU time by its fifth contest. With the comparator kept off the contests still
needed 900 iterations, so the comparator is not the cause. Thirty such dies do not fit in a
sign-off run, so contests now run with gmin and source stepping off: Newton's method alone, within
ngspice's own iteration count, and a die whose contest needs more fails with that reason. Its
figures stay open in signoff/pending until the contests are reached by a continuation from the
closed loop (contest_continuation there).

In the sign-off run of commit 3bdc10b this left no fast die with a value: 19 of 30 stopped at a
contest that Newton's method alone did not solve, and 11 rested in the high-current state (184%
of the core current) with pair 0 in the closed loop at 105 °C. At the slow corner 16 of 30 dies'
comparator turn-on and 6 dies' closed loop found no operating point by any method (gmin stepping,
source stepping and ngspice's transient operating point all failed), so 8 slow dies ran. These
stay open in signoff/pending.

Choice transients
-----------------
In the same sign-off run the three choice dies that reached their transients (typ 1 and 2, slow 1)
failed in the measurement, not in the circuit. wrdata printed two time points of 34,793 with the
same 9 digits, which the start-up measurement refuses; such rows are now merged, keeping the
later one, and a time that falls still fails. The decision was read only within 100 ns before the
strobe's fall, where the transient had taken one long step; it is now the last point from 100 ns
after the strobe's rise, once the latch has decided, to 10 ns before its fall. The forced pair's
VREF, taken just before the first contest, read 0.19 mV above the DC value because the comparator
warms up 4 us before the first contest; it is now taken 6 us before, where the DC and transient
values of all three dies agree to 0.1 uV. Recomputed from that run's files, the three dies match
their rule survivors and start up in 362.5 us.

Hot operating points
--------------------
With temperature points as operating points (R25), every die at typ and slow needs gmin stepping
at 92 or 105 °C, and at the fast corner every state of a die needs it (1,000 to 2,300 iterations,
20 to 55 s, against 15 to 40 iterations and 1 to 3 s elsewhere). Newton's method there stops at
its iteration limit with every node of the reference unchanged to six digits between the last two
iterations, except the substrate nodes (s1) of the 1x array's units, which swing between +5.8 nV
and −0.54 uV from one iteration to the next. The same deck fails the same way in a batch ngspice,
with KLU or the default solver, at 400 iterations, with gmin at 1e-10, an abstol of 1e-8 or a
vntol of 1e-5, and with 1 TOhm from every node to ground.

Not fixed yet. A die stops at its fourth state that needs stepping and counts as failed, so a
fast die costs about 150 s instead of about 1,400 s. A typical die costs about 250 s and a slow
die about 310 s, of which the stepped hot points take about 75 and 150 s.
