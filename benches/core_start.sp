core start-up with an error amplifier offset
* The reference is wired as in cells/piesel.spice, with an offset source between vb and the error
* amplifier's vb input, at three sigma of a forced pair. Each sign is a run of its own: the locked
* row core_startup takes the default +1.6 mV, and the own row core_startup_negative_offset sets
* offset_mv = -1.6, so each 1 ms ramp of a corner is two runs of half the length, not one.

.param ramp_us = 10 offset_mv = 1.6
.csparam ramp = {ramp_us}

* Supplies and idle logic inputs
Vsupply vdd_src 0 pwl(0 0 {ramp_us*1e-6} {vdd})
Rsupply vdd_src vdd 1
Vlogic vdd_logic 0 pwl(0 0 {ramp_us*1e-6} {vdd_logic})
Vctl ctl_src 0 0
Rctl ctl_src ctl 1k

* Reference
Xcore vdd 0 va vb vg vcas vbg banba_core
Xsupport vdd 0 va vbg vg vcas ib_ea ib_buf ib_cmp core_ok core_support
Xamp vdd 0 va vb_amp vg ib_ea tail in_a in_b fold_a fold_b ctl_hv16 ctl_hv17 eaout vmid error_amp
Xbank vdd 0 tail in_a in_b fold_a fold_b ctl_hvb0 ctl_hv1 ctl_hv2 ctl_hv3 ctl_hv4 ctl_hv5 ctl_hv6
+ ctl_hv7 ctl_hv8 ctl_hv9 ctl_hv10 ctl_hv11 ctl_hv12 ctl_hv13 ctl_hv14 ctl_hv15 candidate_bank
Xbuffer vdd 0 vbg vref ib_buf output_buffer
Xcomparator vdd 0 eaout vmid ib_cmp ctl_hv18 ctl_hv19 decision survivor_comparator
Xshift vdd vdd_logic 0 ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl
+ ctl_hv0 ctl_hv1 ctl_hv2 ctl_hv3 ctl_hv4 ctl_hv5 ctl_hv6 ctl_hv7 ctl_hv8 ctl_hv9 ctl_hv10 ctl_hv11
+ ctl_hv12 ctl_hv13 ctl_hv14 ctl_hv15 ctl_hv16 ctl_hv17 ctl_hv18 ctl_hv19
+ ctl_hvb0 ctl_hvb1 ctl_hvb2 ctl_hvb3 ctl_hvb4 ctl_hvb5 ctl_hvb6 ctl_hvb7 ctl_hvb8 ctl_hvb9
+ ctl_hvb10 ctl_hvb11 ctl_hvb12 ctl_hvb13 ctl_hvb14 ctl_hvb15 ctl_hvb16 ctl_hvb17 ctl_hvb18 ctl_hvb19
+ decision core_ok cmp core_ok_lv level_shifters
Cload vref 0 50p

* Amplifier offset
Voffset vb_amp vb dc {offset_mv * 1e-3}

* The transient runs at ngspice's default reltol of 1e-3 with the vntol and abstol of powerup, and
* with KLU: at +1.6 mV the 1 ms ramp took 285 s of analysis with KLU against 1,036 s with Sparse
* 1.3 at slow and 275 s against 366 s at typ, and the 10 us ramp at typ 48 s against 61 s, with the
* same figures (settle_us, vref_peak_mv and release_pct to their printed digits, schematic). With
* KLU at a reltol of 1e-4 the 10 us ramp of the typical corner had stopped at 30 us with a timestep
* too small in the npn13G2 array.
* 0.1 fF from every node to ground: without it the slow corner's 10 us ramp at -1.6 mV stopped with
* a timestep too small on the 1x array at 15.2 us once core_ok had a current test of its own. The
* same run passed with 10 TOhm from every node, or with trapezoidal integration, but each of those
* stopped another 10 us ramp (fast at -1.6 mV, typ at +1.6 mV); with this shunt all twelve run
* through (doc/failures/core-ok-current-test.rst).
.option method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 klu cshunt=1e-16
.save v(vdd) v(vbg) v(core_ok) v(vref) v(xsupport.cn) @n.xsupport.xpx.nsg13_hv_pmos[ids]

.control
set num_threads=1
let tstop = (ramp + 100) * 1u
let tstep = 100n

* Limit the step to 100 ns
* Between about 1.8 and 2.6 V of a slow ramp the core cycles between its over-current clamp and
* the starved amplifier, and after a 10 us ramp the amplifier leaves its rail some 20 us later in
* one fast step. Longer steps across those edges end in a timestep failure.
let tmax = 100n

tran $&tstep $&tstop 0 $&tmax
wrdata core_start.txt v(vdd) v(vbg) v(core_ok) v(vref) v(xsupport.cn) @n.xsupport.xpx.nsg13_hv_pmos[ids]
echo "ramp_end_us = $&ramp"
rusage time
.endc
.end
