buffer loop gain on the whole reference
* The reference is wired as in cells/piesel.spice, with the buffer's loop opened at its inverting
* input. The inverting input is a gate, so an inductor and a capacitor break the loop without
* loading either side.

.param iload=0 cload=50p

* Supplies and idle logic inputs
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vlogic vdd_logic 0 {vdd_logic}
Vctl ctl_src 0 0
Rctl ctl_src ctl 1k

* Reference
Xcore vdd 0 va vb vg vcas vbg banba_core
Xsupport vdd 0 va vbg vg vcas ib_ea ib_buf ib_cmp core_ok core_support
Xamp vdd 0 va vb vg ib_ea tail in_a in_b fold_a fold_b ctl_hv16 ctl_hv17 eaout vmid error_amp
Xbank vdd 0 tail in_a in_b fold_a fold_b ctl_hvb0 ctl_hv1 ctl_hv2 ctl_hv3 ctl_hv4 ctl_hv5 ctl_hv6
+ ctl_hv7 ctl_hv8 ctl_hv9 ctl_hv10 ctl_hv11 ctl_hv12 ctl_hv13 ctl_hv14 ctl_hv15 candidate_bank
Xbuffer vdd 0 vbg feedback vref ib_buf open_buffer
Xcomparator vdd 0 eaout vmid ib_cmp ctl_hv18 ctl_hv19 decision survivor_comparator
Xshift vdd vdd_logic 0 ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl
+ ctl_hv0 ctl_hv1 ctl_hv2 ctl_hv3 ctl_hv4 ctl_hv5 ctl_hv6 ctl_hv7 ctl_hv8 ctl_hv9 ctl_hv10 ctl_hv11
+ ctl_hv12 ctl_hv13 ctl_hv14 ctl_hv15 ctl_hv16 ctl_hv17 ctl_hv18 ctl_hv19
+ ctl_hvb0 ctl_hvb1 ctl_hvb2 ctl_hvb3 ctl_hvb4 ctl_hvb5 ctl_hvb6 ctl_hvb7 ctl_hvb8 ctl_hvb9
+ ctl_hvb10 ctl_hvb11 ctl_hvb12 ctl_hvb13 ctl_hvb14 ctl_hvb15 ctl_hvb16 ctl_hvb17 ctl_hvb18 ctl_hvb19
+ decision core_ok cmp core_ok_lv level_shifters

* Buffer amplifier under the instance name that the closed buffer gives it
.subckt open_buffer vdd vss vinp vinn vout ib
Xamp vdd vss vinp vinn vout ib output_buffer_amp
.ends open_buffer

* Pin load, an ideal sink and the pin capacitance
Iload vref 0 {iload}
Cload vref 0 {cload}

* Loop break
Lbreak vref feedback 1g
Cbreak feedback inject 1
Vinject inject 0 dc 0 ac 1

* An unpowered copy, so that the file that defines output_buffer_amp is supplied
Xfile 0 0 0 unused 0 output_buffer

.include benches/nodesets_blocks.inc
* KLU, as in reference.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1

* Check the operating point
op
let ratio = v(vbg) / 0.6
echo "core_ratio = $&ratio"
if ratio < 0.9
  echo "core current is below 90% of its design value (vbg under 540 mV), the core rests in a low-current state"
  quit 1
end
if ratio > 1.1
  echo "core current is above 110% of its design value (vbg over 660 mV), the core rests in a high-current state"
  quit 1
end

* Sweep the loop gain
ac dec 20 10 1g
let gain = -v(vref) / v(feedback)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
meas ac phase_crossing when phase_deg=-180
meas ac gain_at_crossing find gain_db at=phase_crossing
let phase_margin_deg = 180 + phase_at_unity
let gain_margin_db = -gain_at_crossing
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_margin_db = $&gain_margin_db"
rusage time
.endc
.end
