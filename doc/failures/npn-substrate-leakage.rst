Substrate current of the 8x array
=================================

Failure
-------
VREF fell steadily with temperature up to about 92 °C, then turned up by about 0.5 mV by 105 °C
at every corner (tempco, schematic). The hot end set the worst error of many dies, and a coarse
temperature step misread it.

Cause
-----
The collector-substrate junction of every npn13G2 unit leaks into the substrate, and the leakage
grows steeply above 80 °C. Each array was run alone at the core's diode current of 2.8 uA, with
the units' substrate terminals on a source of their own (benches/npn_leakage.sp, `signoff sim`
with a configuration that adds that bench to signoff/piesel.toml, at typ, slow and fast, schematic):

.. list-table::
   :header-rows: 1

   * - Temperature
     - 1x array (256 units)
     - 8x array (2,048 units)
   * - 27 °C
     - 0.14 nA
     - 1.01 nA
   * - 92 °C
     - 1.02 nA
     - 8.00 nA
   * - 105 °C
     - 3.45 nA, 0.12% of its current
     - 27.5 nA, 0.98% of its current

The three corners agree within 0.1 nA at 105 °C. Each 8x unit carries only 1.4 nA, so its
leakage is a large share, and the 8x array's VBE falls faster than its diode current alone would
make it. ΔVBE, and with it the PTAT term, gains about 0.2 mV between 92 and 105 °C. The units also
run far below the model's stated VBE range of 0.65 to 0.96 V (0.33 to 0.67 V here), which no
array of unit devices at this current can reach, so the datasheet must state that caveat.

Fix
---
The curve is centred with the leakage included: R1/R0 is 9.0 (99 and 11 strips of the drawn
core), up from 8.9, and the tempco bench steps 5 °C from 85 to 105 °C so that the turn is not
missed. The turn itself remains. In the sign-off run of a8bf511 (schematic) VREF at typ falls to
599.3 mV near 85 °C and rises to 599.9 mV at 105 °C, within a 0.73 mV span over −40 to 105 °C
(8.4 ppm/°C), and the slow corner rises by 1 mV over its last 20 °C (28.1 ppm/°C). Removing the
turn needs more current in each 8x unit, a smaller array or a larger core current, against the
npn term of the budget or the supply current, and is not done.
