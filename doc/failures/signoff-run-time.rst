Sign-off run longer than CI's two hours
=======================================

Failure
-------
The sign-off run of 3bdc10b took 149.6 minutes of wall time on eight cores and 766 minutes of CPU
time, and CI allows 120 minutes for the whole of ``.ci/run``. The sign-off tool starts its runs in
the order of the rows, so the longest ones, the 1 ms ramps of core_start (53 minutes at fast) and
the 1 ms-ramp powerup of the own rows (62 minutes), started last and set the end.

Where the time went, read from that run's folders and from scratch runs of its decks:

- ngspice's transient operating point (``optran``), its last resort after gmin and source
  stepping, ran in 44 of the 96 DC dies and brought none of them to a solution. It took most of
  the up to 10 minutes that a failing fast die used.
- A choice die also swept its survivor over temperature, which it never reads: about 180 s.
- The transients ran at reltol 1e-4. Each clock edge into the 1 kOhm and 20 fF of the clock input
  starts a run of steps some tens of picoseconds long, about 57 time points a clock cycle.
- A mismatch die's ``dc temp`` step costs about 13 s, mostly outside Newton's method: ngspice
  re-evaluates the ``temper`` expression of every one of the 2,304 npn13G2 model cards and updates
  the whole circuit's temperature for each. The 14 steps are 180 s of a 300 s typical die. They
  stay: the curves turn up between 92 and 105 C, and a 26 C step misread the worst error of one die
  by 0.23%.

Fix
---
- The die's own ngspice runs turn ``optran`` off (piesel/die.py, NO_OPTRAN). A failing fast die now
  stops in about 125 s (``signoff sim ... mismatch --corner fast --samples 2``: the same failure,
  in 132 s and 124 s instead of 241 s and 157 s).
- A choice die leaves out the survivor's sweep.
- powerup runs at ngspice's default reltol of 1e-3. The typical powerup gave the same figures in
  1,036 s instead of 1,994 s. core_start stays at 1e-4: at 1e-3 its 10 us ramp at slow ended in a
  timestep failure 2.5 us into the ramp, and 15 us into it with a 100 ns largest step.
- core_start runs one sign of the amplifier offset a run. The locked row core_startup takes
  +1.6 mV and the own row core_startup_negative_offset -1.6 mV, so each 1 ms ramp of a corner is
  two runs of half the length instead of one; the longest, at fast, was 53 minutes. The
  1 ms ramps keep their 100 ns largest step: at reltol 1e-4, 1 us steps ended in a timestep
  failure at typ at 1.92 V of the ramp, and 300 ns steps at 2.42 V.
- The 1 ms-ramp powerup of the own rows stops at 1,200 us instead of 1,300 us; the selection is
  ready at 1,139.5 us.

Second run over two hours
-------------------------
The sign-off run of 41e0c40, the first with every die valued, took 119.5 minutes of wall time on
eight cores here, and on CI the whole of ``.ci/run`` on its commits did not finish within 7,200 s.
Where the time went, read from scratch runs of that run's decks and of its dies (schematic, this
machine's eight AMD EPYC cores, one thread a run):

- A DC die rebuilds its circuit before each of its 29 states (reset), since a second analysis of a
  built circuit costs about 30 s more. A reset took 2.4 s of the die's 2.4 + 0.7 s a state (seed 1,
  typ: 25 resets, 72.8 s of 130 s). Most of a reset is ngspice reading model cards: the 276
  transistors of the level shifters bring 552 of the reference's 946 PSP model cards, and a reset
  without them took 1.45 s. A reset costs the same with the kit's non-mismatch libraries, so it is
  the number of cards, not the mismatch.
- core_start's 1 ms ramps ran with Sparse 1.3: 1,036 s of analysis at slow and 366 s at typ.
- The AC and DC benches of the reference ran with Sparse 1.3 too: 18 to 39 s of analysis at typ.

Fix
~~~
- The DC die holds the level shifters' outputs at the rails in their place (piesel/die.py,
  dc_top); the choice die's transient keeps the whole reference, shifters included. The same die
  gave the same figures to the sixth digit in 81 s instead of 130 s at typ, and in 88 to 95 s
  instead of 120 to 136 s at slow and fast (two dies each compared, `signoff sim ... mismatch`).
- core_start, psrr, buffer_loop, core_loop, tempco, load and supply_check run with KLU, with the
  same figures at every corner to their printed digits but tempco's (8.370 against 8.364 ppm/C at
  typ): the slow 1 ms ramp in 285 s, the typical one in 275 s. noise stays
  on Sparse 1.3, since ngspice's noise analysis does not run with KLU, and so does make nodesets'
  load sweep, whose first point at fast found no operating point with KLU.
- A choice transient that stops with a timestep too small runs once more at a 20 ns largest step
  (doc/failures/transient-timestep.rst): slow die 1, which had given no value, now takes 873 s.

The sign-off run of a7f9ffc recorded 18,458 s of CPU time against 45,727 s, the mismatch set
8,360 s of it, and the whole of ``.ci/run`` took 46.9 minutes of wall time and 355 minutes of user
CPU time on eight cores, against 119.5 and 881 (README, Run times). On a machine of two cores the
same 355 minutes of CPU time would take about three hours.

The fast corner's first point
-----------------------------
Once core_ok had a current test of its own and the power-up at the fast process and 27 °C had
joined the sign-off, the whole of ``.ci/run`` took 59.9 and 64.2 minutes (clean clones of b662357
and dbd05f9, 26,835 and 28,412 s of user CPU time). The DC and AC benches at fast each began with
ngspice's dynamic gmin stepping: the benches' nodesets held the terminals of the npn13G2 arrays
(va, vb, vq and the current test's foot), where a unit npn13G2 held at 0.30 to 0.42 V finds no
operating point at 105 °C by Newton's method alone, as the die runner had found
(doc/failures/die-operating-points.rst).

Fix
~~~
make nodesets leaves those four nodes out of the reference's nodesets, benches/nodesets_top.inc
(piesel/nodesets.py, ARRAYS). The blocks' nodesets keep them, since core_states moves the supply
off the corner's: at slow and 3.6 V its first point found no operating point without them. At
fast, noise took 51 s of analysis against 334 s, supply_check 31 against 138, psrr 27 and 32
against 112 and 124, buffer_loop 21 and 21 against 92 and 139, core_loop 32 against 168, load 9
against 68 and tempco 344 against 396, with the same figures to their printed digits but
load_reg_mv (0.012338 against 0.012206 mV); typ and slow gave the same figures, load_reg_mv to
within 0.25 uV (`signoff sim` of each bench, schematic, against the run of dbd05f9).
