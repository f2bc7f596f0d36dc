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

Cause: one npn13G2 unit alone, diode-connected on a source of 0.30 to 0.42 V with the fast models
at 105 °C and gmin and source stepping off, finds no operating point by Newton's method at
reltol 1e-2, abstol 1e-6 or vntol 1e-4 alike, and converges from 0.45 V up; a DC sweep of the same
unit from 0.45 down to 0.30 V converges at every point, 59 iterations for 16 points. A nodeset holds
its node fixed until Newton's method converges with every nodeset held, and the die's nodesets
included the arrays' terminals va, vb and vq, so every unit was held at such a fixed voltage. The
same fast deck with the arrays' three nodes left out of the benches' nodesets converged by Newton's
method alone in 61 iterations.

The nodesets also set the time of each state. ngspice's rusage put 25.7 s of that 26.2 s operating
point in the matrix load, and the load time grew with the number of nodesets (about 2.5 ms a
nodeset in each iteration on this circuit's 20,000 nodes, 3.1 s for 101 iterations with 5 nodesets
against 0.4 s an iteration with 120), while an iteration without nodesets took 15 ms. A second
analysis of a loaded deck costs about 30 s more than the first: ngspice evaluates the temperature
expressions of every npn13G2 model card again before each analysis, 2,304 of them, and with the
circuit set up that is slow. Building the circuit again from the parsed deck (reset) costs about 4 s
and sourcing the deck about 6 s.

Fix
---
The arrays' terminals never get a starting value (piesel/die.py, ARRAY_NODES), and a state is no
longer an operating point from nodesets but the last point of a DC sweep that releases pins
(RELEASE): each starting value is a current g (v(node) − value) into its node, g = 1 S at the first
point and a decade less at each step to none at the tenth. The first point is an operating point
with the pinned nodes held near their values, and each later point starts from the one before.
The die builds its circuit again with reset before each state and alters the pins' values, the
logic lines, the pin, the supply and the temperature. The closed loops of pairs 1 to 7 run as one
nested sweep (vrelax inside vstate), 9.8 s of analysis and one source against about 5.5 s a state.
The two phases of a contest as one sweep cost as much as two states, so contests stay one state
at a time, and the survivor's temperature points start from its closed loop solved alone: started
from the nested sweep's point, four of them needed the next attempt and one gmin stepping (typ,
seed 1). That next attempt releases the same starting values in quarter decades. Each attempt may
take gmin stepping at the release's first point: on fast die 2 of seed 1 that point failed by
Newton's method alone from every starting value and took 6 s with gmin stepping.

On seed 1 (`signoff sim signoff/piesel.toml mismatch --samples 2 --seed 1`, schematic) the released
states give the same figures as the nodesets did where both converge: the closed loop of pair 0
at 603.0490 mV (typ) and 600.6327 mV (fast), and contest 1's currents to four digits. The fast corner's die 1 converges in every state without stepping, each in 50 to 70 iterations and
1.3 to 2.4 s of analysis; die 2 takes gmin stepping at each first point, about 6 s a state. A die
uses about 200 to 290 s of CPU time (typ 256 s, slow 289 s, fast 213 s on seed 1, on a loaded
machine), about as much as before: a state now costs a reset and a release, about 5.5 s, instead
of an operating point from nodesets. In the sign-off run of 41e0c40 all 90 dies gave a value,
none needing the last attempt, at 239, 224 and 216 s on average at typ, slow and fast.
