core_ok's current test at the fast corner
=========================================

Failure
-------
With the fast process set (ff MOS, rppd, rhigh, cap_cmim and npn13G2 at bcs, 3.6 V) core_ok stayed
low below about 87 °C, so survivor_ctrl never left its safe state: no contest ran, ready never
rose and pair 0 stayed in the loop. The locked fast corner runs at 105 °C only, where the test
passed with about 10 mV to spare, so no bench saw it.

The rows that now show it were run on the previous core support (schematic, nominal devices):
tempco at fast gives core_ok_share 4.2e-12 and the current test's inputs 3.60 mV the wrong way at
-40 °C (core_ok_closed_loop missed), and the power-up at the fast corner's process at 27 °C stops
with ready never raised after 0 strobes (startup_time_fast_room, contests_fast_room).

Cause
-----
The test compared dq = 0.862 det, det = I/8 (XRX1 + XRX3 + XRX2) in rhigh, with va through a
comparator whose 1.5 to 1 load put its trip about 40 mV above balance. The core's current is set
by rppd, which the bcs corner lowers by 10%, while rhigh falls by 25%, so det fell by about 17%
against va, and the trip asked for more than the closed loop's current. rhigh had been chosen for
its TC, which tracks the fall of va with temperature; rppd alone does not, and moved the trip from
88% at -40 °C to 52% at 105 °C (doc/failures/detector-shunt-timestep.rst).

Fix
---
core_ok takes its current test from a tap of its own. XPY and XQY, an eighth of the mirror with
the core's cascode, feed dk, which is 85 kOhm of rppd above a foot df of 1 MOhm of rppd shunted by
npn13G2 of 128 unit areas (32 instances with Nx = 4). The foot runs at about a fifth of the
current density of the core's 1x units, so dk - va gains a PTAT share that cancels the CTAT drift,
and every resistor is rppd, so the kit's resistor corners move dk and va together. A balanced
comparator of large devices (20/4 um input pair, 8/20 um loads) compares dk with va, so its
trip has no systematic offset for the MOS corners to move. The start-up's release and the
over-current test keep their rhigh ladder (det, dh), whose XRX3 tap is gone.

A DC sweep of banba_core and core_support with vg held (schematic, run downward from 145% of the
current) put the trip at 80.5 to 86.4% of the design current over tt, ss and ff MOS with rppd and
npn13G2 at typ, bcs and wcs and their crossings, at -40, 27 and 105 °C, and dk - va at the design
current at 11.8 to 22.1 mV. Upward sweeps from a low current at -40 °C started from ngspice's
transient operating point, after gmin and source stepping failed without nodesets, and carried a
foot 76 mV low for several steps, so those sweeps start at the top.

At the crossings of crossings/crossings.toml that pair npn13G2 at wcs with rppd at bcs (tt MOS at
3.3 V and ss MOS at 2.7 V) and npn13G2 at bcs with rppd at wcs, tempco gives core_ok high from -40
to 105 °C with dk - va at least 12.73, 12.73 and 11.76 mV, and the power-up with tt MOS, rppd at bcs
and npn13G2 at wcs at 27 °C runs its 14 strobes and starts up in 312.0 us, VREF 605.83 mV on pair 2
(`signoff sim crossings/crossings.toml tempco` and `powerup --at temp=27`, schematic). The rest of
make crossings was not run.

The same trip from core_states, the whole reference with the loop broken at vg, is 83.0 to 85.9%
at -40 and 105 °C, 2.7 and 3.6 V at typ, slow and fast, with one stable state in each run, and
tempco gives core_ok high from -40 to 105 °C at every corner with dk - va at least 12.0 mV
(schematic, runs named in the README).

Power-up at the fast process and 27 °C
--------------------------------------
With core_ok passing, the contests ran at the fast corner's process at 27 °C for the first time,
and the power-up transient stopped with a timestep too small at 79.0 us, on the survivor
comparator's tailcopy1 as the comparator turned on. Each run below is a copy of the run folder,
schematic, in batch ngspice.

.. list-table::
   :header-rows: 1

   * - Deck
     - Result
   * - Gear's method, largest step 100 ns
     - stops at 79.0 us on tailcopy1
   * - with 0.1 fF from every node
     - stops at 79.0 us on tailcopy1
   * - trapezoidal integration
     - stops at 79.0 us on tailcopy1
   * - 40 fF on tailcopy1 and tailcopy2
     - stops at 251.0 us on the first unit of the 1x array, as the loop closes after the last contest
   * - 40 fF, largest step 20 ns
     - stops at 105.0 us on the same unit, at a contest's switch edge
   * - 40 fF, 0.1 fF from every node
     - stops at 129.0 us on the same unit
   * - 40 fF, chgtol 1 pC, Gear's or trapezoidal
     - stop at 106.0 and 94.0 us on the same unit
   * - 40 fF, trapezoidal integration
     - runs through: 14 strobes, ready and start-up at 303.0 us, VREF 597.69 mV on pair 2

The survivor comparator now has the two 40 fF capacitors (XC4, XC5). The trapezoidal rows ran on
the core support as first built, with 128 foot units of Nx = 1. With the foot as it is now, 32
instances of Nx = 4, the benches' deck with Gear's method and the two capacitors runs through at
the fast process and 27 °C: 14 strobes, start-up at 303.0 us, VREF 597.69 mV on pair 2
(`signoff sim signoff/piesel.toml powerup --corner fast --at temp=27`, schematic), so the deck keeps
Gear's method. Trapezoidal integration in the deck had stopped both slow choice dies at 102 us in
every attempt of the die runner, where Gear's method carries them.

core_start after the change
---------------------------
In the sign-off run of b662357 (clean clone, empty HOME) every row held but one run of core_start:
the slow corner's 10 us ramp at -1.6 mV stopped with a timestep too small on the first unit of the
1x array at 15.2 us, so core_startup_negative_offset had no value there. The twelve core_start runs
were then run with one option added to the deck each time (`signoff sim` of a copy of the
configuration, schematic): 10 TOhm from every node carried that run through but stopped the fast
corner's 10 us ramp at -1.6 mV at 9.5 us; trapezoidal integration stopped the typical 10 us ramp at
+1.6 mV at 5.8 us; 0.1 fF from every node ran all twelve through, settling 29.4 to 31.1 us after the
10 us ramps and before the end of the 1 ms ramps. The deck takes the 0.1 fF shunt.
