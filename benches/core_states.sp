core operating points, loop broken at vg
* The reference is wired as in cells/piesel.spice, with the error amplifier's vg port on its own
* node (vg_amp, joined to vg through the ammeter Vamp) and the amplifier offset of core_start in
* series with its vb input. A source holds vg, and whatever drives vg (the amplifier, the start-up,
* the over-current pull-up) returns a current into it. Each zero of that current is an operating
* point of the whole reference, stable where the current falls as vg rises.

.param offset_mv = 1.6 state_temp = 999 iload = 0
.csparam state_temp = {state_temp}

* Supplies and idle logic inputs
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vlogic vdd_logic 0 {vdd_logic}
Vctl ctl_src 0 0
Rctl ctl_src ctl 1k

* Reference
Xcore vdd 0 va vb vg vcas vbg banba_core
Xsupport vdd 0 va vbg vg vcas ib_ea ib_buf ib_cmp core_ok core_support
Xamp vdd 0 va vb_amp vg_amp ib_ea tail in_a in_b fold_a fold_b ctl_hv16 ctl_hv17 eaout vmid error_amp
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

* Amplifier offset, as in core_start
Voffset vb_amp vb dc {offset_mv * 1e-3}

* Loop break
Vamp vg_amp vg dc 0

* Hold vg
* Rdrive starts open, so the first operating point is the closed loop.
Vdrive vdd drive dc 0
Rdrive drive vg 1e12

.include benches/nodesets_blocks.inc
.option method=gear reltol=1e-4 klu
* The core's current is read from the start-up's tap XPX, an eighth of the mirror with the core's
* cascode, since the drawn core's devices are renumbered in its extracted netlist.
.save v(vdd) v(vg) v(vbg) i(vdrive) i(vamp) @n.xsupport.xpx.nsg13_hv_pmos[ids]
+ @n.xsupport.xpx.nsg13_hv_pmos[vth] v(xsupport.cn) v(xsupport.qn) v(xsupport.ocn) v(core_ok)

.control
set num_threads=1

* Fail a point rather than take a transient's operating point, which can land in another state
optran 1 1 1 0 1u 0

* Solve the closed loop at the corner's temperature, then walk it to state_temp
* state_temp = 999 keeps the corner's temperature. An operating point always starts from the
* nodesets of 27 C and fails far from there, so the loop is carried by a temperature sweep that
* ends on state_temp; its first point is the closed loop at the corner's temperature.
set corner_temp = $temp
let walked = 0
if state_temp < 999
  let span = state_temp - $corner_temp
  if abs(span) > 0
    let step = span / ceil(abs(span) / 13.4)
    dc temp $corner_temp $&state_temp $&step
    option temp = $&state_temp
    let walked = 1
  end
end
if walked = 0
  op
end
* Read the last point, a scalar when no walk ran
let count = length(v(vg))
if count > 1
  let last = count - 1
  let start = v(vdd)[last] - v(vg)[last]
  let threshold = @n.xsupport.xpx.nsg13_hv_pmos[vth][last]
else
  let start = v(vdd) - v(vg)
  let threshold = @n.xsupport.xpx.nsg13_hv_pmos[vth]
end
echo "closed_loop_vsg = $&start"
* The closed loop's tap current and vbg scale the sweep to the design current (vbg at 600 mV)
wrdata core_states_loop.txt v(vbg) @n.xsupport.xpx.nsg13_hv_pmos[ids]

* Choose the sweep's ends
* The fine part starts near 64% of the design current, past the start-up's release. At lower
* currents the error amplifier's output current changes sign with a positive offset, and
* Newton's method finds no solution next to that point, while the start-up sinks some 40 uA
* there, many times what the amplifier can source.
let bottom = start - 0.2 * (start - threshold)
let knee = start + 0.1
let coarse = knee + 0.01
set start = $&start
set bottom = $&bottom
set knee = $&knee
set coarse = $&coarse
* The coarse part ends 0.9 V above the closed loop's Vsg, past three times the design current
let top = start + 0.9
set top = $&top

* Hold vg and carry it down to the bottom, then sweep up
* 2 mV steps carry Newton's method across the start-up's release and the edges of core_ok.
* Each sweep starts from an operating point of its own, so the circuit is built again before it
* (reset): a second analysis of the built circuit costs about 30 s more, as ngspice evaluates the
* temperature expressions of the 2,304 npn13G2 model cards again.
reset
alter rdrive = 1m
if state_temp < 999
  option temp = $&state_temp
end
dc vdrive $start $bottom -2m
reset
alter rdrive = 1m
if state_temp < 999
  option temp = $&state_temp
end
dc vdrive $bottom $knee 2m
wrdata core_states_fine.txt v(vg) i(vdrive) i(vamp) v(vbg) @n.xsupport.xpx.nsg13_hv_pmos[ids] v(xsupport.cn) v(xsupport.qn) v(xsupport.ocn) v(core_ok)
reset
alter rdrive = 1m
if state_temp < 999
  option temp = $&state_temp
end
dc vdrive $coarse $top 10m
wrdata core_states_coarse.txt v(vg) i(vdrive) i(vamp) v(vbg) @n.xsupport.xpx.nsg13_hv_pmos[ids] v(xsupport.cn) v(xsupport.qn) v(xsupport.ocn) v(core_ok)
rusage time
.endc
.end
