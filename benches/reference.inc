* Whole reference at rest: every logic line low, so pair 0 is in the loop
.include cells/piesel.spice
.param iload=0 cload=50p

Xpiesel vdd vdd_logic 0 vref ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl
+ cmp core_ok_lv piesel

* Supplies and logic inputs through their source impedance
Vsupply vdd_src 0 dc {vdd} ac 0
Rsupply vdd_src vdd 1
Vlogic vdd_logic 0 {vdd_logic}
Vctl ctl_src 0 0
Rctl ctl_src ctl 1k

* Pin load, an ideal sink and the pin capacitance
Iload vref 0 {iload}
Cload vref 0 {cload}

.include benches/nodesets_top.inc
* KLU: at typ the AC runs took 11 to 17 s of analysis with it against 18 to 39 s with Sparse 1.3,
* with the same figures (psrr, buffer_loop and core_loop, schematic); noise.sp goes back to Sparse,
* since ngspice's noise analysis does not run with KLU
.option method=gear reltol=1e-4 klu
