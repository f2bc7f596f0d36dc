Variance split
==============

The VREF error of a die is split by device group with `make variance`. For each seeded die the
netlist is copied once a group, with mm_ok=0 on every kit device outside that group, and the
whole reference is solved at an operating point with every logic line low, so that pair 0 is in
the loop (as benches/reference.inc wires it). Each copy prints the VREF error against 600 mV and
va − vb, the error amplifier's offset in the closed loop. A last copy keeps every device's
mismatch and gives the whole die.

.. code-block:: sh

   make variance                      # 8 dies at typ
   make variance SAMPLES=16 CORNER=slow

A device with mm_ok=0 draws no random number, so a group takes a draw of its own under the
die's seed. Each group's spread is therefore right, but the groups of one seed are not the parts
of that seed's whole die, and only the sigmas add.

Groups
------

.. list-table::
   :header-rows: 1

   * - Group
     - Devices that keep their mismatch
   * - npn_array
     - banba_core's 2,304 npn13G2 units
   * - core_resistors
     - banba_core's rppd (R0, R1, R3)
   * - core_mirror
     - banba_core's MOS (mirror and cascodes)
   * - candidates
     - candidate_bank's input pairs, XPA and XPB
   * - amplifier_rest
     - every device of error_amp and the bank's drain switches
   * - buffer
     - output_buffer
   * - core_support
     - core_support

Results
-------

The table is from `make variance SAMPLES=16` at typ (27 °C) on commit ad70bdb, schematic, seeds
1 to 16, its run folders under build/variance/spec/variance. The plan's budget lines are taken at
the slow corner and 105 °C, where the npn term is largest; at 27 °C the plan puts the npn term
at 0.18%. VREF moves 1.05% for each millivolt of amplifier offset.

.. list-table::
   :header-rows: 1

   * - Group
     - σ of VREF error (%)
     - σ of va − vb (mV)
     - Budget σ (%)
   * - npn_array
     - 0.158
     - 0
     - 0.23
   * - core_resistors
     - 0.057
     - 0
     - 0.06
   * - core_mirror
     - 0.088
     - 0
     - 0.08
   * - candidates (pair 0 forced)
     - 0.431
     - 0.408
     - 0.56 before selection (0.53 mV)
   * - amplifier_rest
     - 0.061
     - 0.058
     - 0.08 (0.08 mV)
   * - buffer
     - 0.080
     - 0
     - 0.05
   * - core_support
     - 0.000
     - 0
     -
   * - whole die
     - 0.543
     - 0.445
     -
   * - root sum square of the groups
     - 0.481
     - 0.412
     -

Sixteen dies give each sigma to about ±18%, so the buffer's 0.080% against its 0.05% line and
the whole die against the root sum square are within that spread. A group outside the
amplifier moves va − vb by under 0.1 uV, because the loop holds va at vb.

Amplifier block runs
--------------------

The amplifier's two matched quantities are also measured on the block, with more dies, by
benches/amp_offset.sp. It runs the error amplifier with a pair of the candidates' size that has
no mismatch, for the rest's offset, and the candidate bank on an ideal 6 uA tail with its folds
held at 0.4 V, for each pair's own offset. Run it through a scratch configuration that includes
signoff/piesel.toml and adds the bench, as for the other block checks:

.. code-block:: toml

   include = "signoff/piesel.toml"

   [[bench]]
   name = "amp_offset"
   deck = "benches/amp_offset.sp"

   [[bench]]
   name = "amp_range"
   deck = "benches/amp_range.sp"

.. code-block:: sh

   signoff sim build/amp.toml amp_offset --corner typ --samples 50 -j 2
   signoff sim build/amp.toml amp_range --corner typ,slow,fast --at temp=-40,105 --at vdd=2.7,3.6

Seeds 1 to 50 on commit ad70bdb, schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rest of the amplifier σ (mV)
     - Candidate pair σ (mV), 400 pairs
     - Transconductance (uS)
   * - typ
     - 0.046
     - 0.567
     - 57.6
   * - slow
     - 0.038
     - 0.561
     - 69.6
   * - fast
     - 0.055
     - 0.575
     - 47.2

Against the budget, the rest meets its 0.08 mV line at every corner. The candidate σ is 7% above
the plan's 0.53 mV and within its 0.6 mV bound: the 3 nm length draw of a 1.5 um device adds
about 0.1 mV a device at gm/Id of 19.

The range check benches/amp_range.sp runs in the same configuration. It steps ib from 0.2 to 3
times 3 uA with va from a scaled copy of the core's 1x node and eaout held at the gate of a copy
of the core mirror, and prints the output current at ±1 mV, the transconductance and the
offset at each step (gm_us_20 to gm_us_300), the smallest transconductance over k times the
design value's (gm_ratio_min) and whether every step kept the sign (gain_sign).
