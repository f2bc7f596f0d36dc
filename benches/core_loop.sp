core loop gain, broken at vg
* The reference is wired as in cells/piesel.spice, with the loop opened between the error
* amplifier's vg port (vg_amp) and the core's vg for a two-run loop-gain measurement.

.param iload=0

* Supplies and idle logic inputs
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vlogic vdd_logic 0 {vdd_logic}
Vctl ctl_src 0 0
Rctl ctl_src ctl 1k

* Reference
Xcore vdd 0 va vb vg vcas vbg banba_core
Xsupport vdd 0 va vbg vg vcas ib_ea ib_buf ib_cmp core_ok core_support
Xamp vdd 0 va vb vg_amp ib_ea tail in_a in_b fold_a fold_b ctl_hv16 ctl_hv17 eaout vmid error_amp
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

* Loop break
* Vprobe carries the voltage injection and Iprobe the current injection.
Vprobe vg vg_amp dc 0 ac 0
Iprobe 0 vg_amp dc 0 ac 0

.include benches/nodesets_blocks.inc
* KLU, as in reference.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1

* Check the operating point
op
let core_ratio = v(vbg) / 0.6
echo "core_ratio = $&core_ratio"
if core_ratio < 0.9
  echo "core current is below 90% of its design value (vbg under 540 mV), the core rests in a low-current state"
  quit 1
end
if core_ratio > 1.1
  echo "core current is above 110% of its design value (vbg over 660 mV), the core rests in a high-current state"
  quit 1
end

* Inject voltage, then current
alter vprobe acmag = 1
ac dec 20 1 100meg
let vx = v(vg_amp)
let vy = v(vg)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 100meg
let ix = i(vprobe)

* Combine the two injections
let tv = -ac1.vx / ac1.vy
let ti = -(1 + ix) / ix
let gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
meas ac dc_gain_db find gain_db at=1
let phase_margin_deg = 180 + phase_at_unity
echo "dc_gain_db = $&dc_gain_db"
echo "unity_hz = $&unity_hz"
echo "phase_margin_deg = $&phase_margin_deg"
rusage time
.endc
.end
