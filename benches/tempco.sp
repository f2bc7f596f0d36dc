vref over temperature
.include benches/reference.inc
.save v(vref) v(xpiesel.vbg) v(core_ok_lv) v(vdd_logic) v(xpiesel.xsupport.dk) v(xpiesel.va)

.control
set num_threads=1

* Sweep from room temperature outward, so every step starts next to a solution
* The hot end takes 5 C steps from 80 C, where the 8x array's collector-substrate current starts
* to bend the curve.
dc temp 27 80 13.25
wrdata tempco_hot.txt v(vref) v(xpiesel.vbg) v(core_ok_lv) v(vdd_logic) v(xpiesel.xsupport.dk) v(xpiesel.va)
dc temp 85 105 5
wrdata tempco_top.txt v(vref) v(xpiesel.vbg) v(core_ok_lv) v(vdd_logic) v(xpiesel.xsupport.dk) v(xpiesel.va)
dc temp 27 -40 -13.4
wrdata tempco_cold.txt v(vref) v(xpiesel.vbg) v(core_ok_lv) v(vdd_logic) v(xpiesel.xsupport.dk) v(xpiesel.va)
rusage time
.endc
.end
