Operating point lost with every core block extracted
====================================================

Failure
-------
The tempco bench of the whole reference, run at typ with banba_core, candidate_bank and
error_amp all extracted, had not solved its first point after 30 minutes. ngspice's dynamic gmin
stepping failed, and true gmin stepping reported a singular matrix at a node between two of the
amplifier's rppd strips. With the core extracted alone, or the amplifier and the bank extracted
alone, the same operating point solved in 3 minutes and 30 s.

Cause
-----
The three extracted netlists hold 2,304 npn13G2 units, 278 rppd strips in series chains whose
inner nodes have no nodesets, and about 4,000 wiring capacitors. From the nodesets a gmin step
needed more than ngspice's default of 100 iterations (itl1), and dynamic gmin stepping gave up.

Fix
---
The configuration that gives the three blocks their layout keys sets ``itl1=500`` beside
``method=gear reltol=1e-4``. The operating point then solves in about 4 minutes at typ, with VREF
at 600.24 mV against 600.45 mV on the schematics. signoff/piesel.toml has no layout keys yet, and
it will need the same option when it takes them.
