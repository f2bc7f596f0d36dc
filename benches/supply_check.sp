supply check trip point
* The closed loop is swept down from the corner's supply. core_ok falls where the supply check
* trips, as the core's current stays in its window down to there.
.include benches/reference.inc
.save v(vdd_src) v(vdd) v(xpiesel.core_ok) v(xpiesel.vbg) v(vref)

.control
set num_threads=1
optran 1 1 1 0 1u 0

* Sweep the supply down from the closed loop
op
let top = v(vdd_src)
if v(xpiesel.core_ok) < v(vdd) / 2
  echo "core_ok is low at the corner's supply"
  quit 1
end
set top = $&top
dc vsupply $top 2.3 -10m

* Read the trip
let share = v(xpiesel.core_ok) / v(vdd)
meas dc supply_trip_v find v(vdd) when share=0.5 fall=1
rusage time
.endc
.end
