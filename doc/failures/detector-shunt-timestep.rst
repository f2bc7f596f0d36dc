Detector shunt on the 10 us ramp
================================

Failure
-------
core_support's detector ladder and supply divider were moved from rhigh to rppd. With rppd alone
det stays flat over temperature while va falls, so the start-up's release moved from 88% of the
final current at -40 C to 52% at 105 C, and the core_ok test asked for 104.5% at -40 C (DC sweep of
banba_core and core_support with vg held, typ, schematic). The foot of the ladder was then shunted by
128 npn13G2 units across 890 kOhm, which holds release, core_ok and over-current at 84, 91 and 135%
at -40 C and 69, 87 and 190% at 105 C (same sweep), and at 84, 90 and 134% at slow and 69, 89 and 194%
at fast. supply_trip stays at 2.595, 2.605 and 2.585 V at typ, slow and fast (schematic).

On the 10 us ramp at typ with the +1.6 mV offset, the transient stops at 11.6 us with a timestep
too small in the core's npn13G2 (xcore.x1x), so core_startup and vref_peak have no value there.
The -1.6 mV run at typ settles in 26.4 us, and slow and fast settle in 26.4 to 28.6 us against 29.8
to 30.4 us before (core_start, schematic).

Cause
-----
Not established. The start-up now lets go at 127 to 194% of the final current in the transient,
against 98 to 123% with rhigh, which points at the shunt's junction capacitance on dz delaying the
detector, so that the core overshoots further before the start-up lets go.

Fix
---
Not fixed. The reference keeps the rhigh detector and divider, and rhigh stays in signoff/pending.
A shunt of 64 units across 1.06 MOhm gave 79, 85 and 122% at -40 C and 74, 91 and 176% at 105 C in
the same sweep, with half the capacitance on dz, and has not been run on the ramp. The plain rppd
divider (766 and 230 kOhm, about 3.3 uA at 3.3 V) kept the supply trip, so the divider alone can
move to rppd once the detector does.
