power-up and selection of the whole reference
.include cells/piesel.spice

.param ramp_us = 10 rst_us = 20 tstop_us = 370
.csparam tstop = {tstop_us}
.csparam ramp = {ramp_us}

* Reference, instantiated before anything else so that a seed draws the same die in every deck
Xpiesel vdd vdd_logic 0 vref ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12
+ ctl13 ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 cmp core_ok_lv piesel

* Supplies
Vsupply vdd_src 0 pwl(0 0 {ramp_us*1e-6} {vdd})
Rsupply vdd_src vdd 1
Vlogic logic_src 0 pwl(0 0 {ramp_us*1e-6} {vdd_logic})
Rlogic logic_src vdd_logic 1

* Load
Cload vref 0 50p

* Clock, 1 MHz
* The clock reaches the logic alone, so it is a digital source: an analog pulse puts four
* breakpoints into each microsecond of the whole reference's transient.
Vrate rate 0 1
Aclock rate clk_d clock
.model clock d_osc(cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)

* Reset through its source impedance
Vreset reset_src 0 pwl(0 0 {rst_us*1e-6} 0 {rst_us*1e-6+10e-9} {vdd_logic})
Rreset reset_src rst_n 1k
Creset rst_n 0 20f

* Selection logic, 1.2 V standard-cell levels at its ports
* The decision enters through one threshold, so the logic never sees an unknown level.
.model survivor_logic d_cosim simulation="$ROOT/build/cosim/survivor_cosim.so" delay=1n
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} input_load=1f
+ t_rise=2n t_fall=2n
Ain [rst_n cmp core_ok_lv] [rst_n_d cmp_d core_ok_d] to_logic
Alogic [core_ok_d cmp_d rst_n_d clk_d]
+ [survivor2_d survivor1_d survivor0_d ready_d cmp_on_d strobe_d int_reset_d contest_d
+  crossed7_d crossed6_d crossed5_d crossed4_d crossed3_d crossed2_d crossed1_d crossed0_d
+  straight7_d straight6_d straight5_d straight4_d straight3_d straight2_d straight1_d straight0_d]
+ survivor_logic
Aout [straight0_d straight1_d straight2_d straight3_d straight4_d straight5_d straight6_d straight7_d
+  crossed0_d crossed1_d crossed2_d crossed3_d crossed4_d crossed5_d crossed6_d crossed7_d
+  contest_d int_reset_d strobe_d cmp_on_d ready_d survivor0_d survivor1_d survivor2_d]
+ [drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11 drive12
+  drive13 drive14 drive15 drive16 drive17 drive18 drive19 ready survivor0 survivor1 survivor2]
+ to_analog

* Output drive of the logic's cells
R0 drive0 ctl0 1k
R1 drive1 ctl1 1k
R2 drive2 ctl2 1k
R3 drive3 ctl3 1k
R4 drive4 ctl4 1k
R5 drive5 ctl5 1k
R6 drive6 ctl6 1k
R7 drive7 ctl7 1k
R8 drive8 ctl8 1k
R9 drive9 ctl9 1k
R10 drive10 ctl10 1k
R11 drive11 ctl11 1k
R12 drive12 ctl12 1k
R13 drive13 ctl13 1k
R14 drive14 ctl14 1k
R15 drive15 ctl15 1k
R16 drive16 ctl16 1k
R17 drive17 ctl17 1k
R18 drive18 ctl18 1k
R19 drive19 ctl19 1k

* The transient runs at ngspice's default reltol of 1e-3, not the DC decks' 1e-4. At typ it gave the
* same vref (600.476 mV), start-up (362.509 us), supply current (116.414 uA) and chosen pair as 1e-4,
* in 1,036 s of CPU time instead of 1,994 s (schematic, this deck against the sign-off run of
* 3bdc10b). Each point still needs Newton's method to 1e-3 of its largest voltage, and the choice
* bench compares the transient's forced-pair vref with the DC die's to 0.1 mV.
* With ngspice's tolerances the transient stopped with a timestep too small in the npn13G2 array
* on some dies: typical choice dies 1 and 2 at 5.96 and 1.87 us with KLU, slow choice die 2 and the
* slow corner's nominal power-up at 7.2 and 10.3 us with the default solver. A 10 uV vntol, a
* 10 pA abstol and 10 TOhm from every node to ground carried every one of them past that point with
* KLU. The shunt matters, since each of the 2,304 units carries only 1 to 11 nA: 100 GOhm moved the
* forced pair's vref by 2.1 mV, so 10 TOhm should move it by about 20 uV, and the choice bench holds
* the transient's forced-pair vref to the DC die's within 0.1 mV.
.option method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 rshunt=1e13 klu
.save v(vref) v(vdd) v(xpiesel.vbg) v(ready) v(survivor0) v(survivor1) v(survivor2) v(ctl16)
+ v(core_ok_lv) v(cmp) i(vsupply) i(vlogic) v(ctl18)

.control
set num_threads=1
let tstep = 100n
let tstop_s = tstop * 1u

* Limit the step to 100 ns, as in core_start
* On a seeded die the amplifier leaves its rail some 20 us after a 10 us ramp in one fast step,
* and 1 us steps across it ended in a timestep failure (typical choice dies 1 and 2).
tran $&tstep $&tstop_s 0 100n
rusage time
wrdata powerup.txt v(vref) v(vdd) v(xpiesel.vbg) v(ready) v(ctl16) v(core_ok_lv) v(cmp) i(vsupply) i(vlogic) v(survivor0) v(survivor1) v(survivor2) v(ctl18)
.endc
.end
