error amplifier alone over the core current range
* The amplifier with a pair of the candidates' size in the deck, every bias following the core
* current k times its design value: ib from an ideal sink, va from a scaled copy of the core's 1x
* node, and eaout held at the gate of a copy of the core mirror carrying that current. k is the
* voltage of Vk, so that a DC sweep carries each solution on to the next.

* Supply and control lines, the loop closed
Vdd vdd 0 {vdd}
Vlow low 0 0
Vk k 0 1

* Core current copies
* The 1x node is scaled by 256: one unit npn13G2 beside R1 times 256, fed a 256th of the branch.
Gib ib 0 k 0 3u
Gunit 0 unit k 0 {6u/256}
Runit unit 0 {172.4k*256}
Xunit unit unit 0 0 npn13G2 Nx=1 selft=0
Gmirror gate 0 k 0 6u
Xmirror gate gate vdd vdd sg13_hv_pmos w=60u l=30u ng=4

* Inputs near the operating point, vb - va set by Vdiff
Eva va 0 unit 0 1
Vdiff vb va 0

* eaout held at the mirror gate
Eeaout eaout_src 0 gate 0 1
Veaout eaout_src eaout 0

* Amplifier with one candidate-sized pair, its drains straight on the folds
Xamp vdd 0 va vb vg ib tail in_a in_b fold_a fold_b low low eaout vmid error_amp
XPA fold_a in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XPB fold_b in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8
Cvg vg 0 1p

.option method=gear reltol=1e-4

.control
set num_threads=1

* Sweep k up and down from the design current at +1 mV and -1 mV
alter vdiff dc = 1m
dc vk 1 3 0.1
let plus_up = -i(veaout)
alter vdiff dc = -1m
dc vk 1 3 0.1
let minus_up = -i(veaout)
let gm_up = (dc1.plus_up - minus_up) / 0.002
alter vdiff dc = 1m
dc vk 1 0.2 -0.1
let plus_down = -i(veaout)
alter vdiff dc = -1m
dc vk 1 0.2 -0.1
let minus_down = -i(veaout)
let gm_down = (dc3.plus_down - minus_down) / 0.002

* Compare each step with the design current's transconductance scaled by k
let design = dc2.gm_up[0]
let ratio_up = dc2.gm_up / (design * dc2.v(k))
let ratio_down = gm_down / (design * v(k))
let gm_ratio_min = vecmin(ratio_up)
if vecmin(ratio_down) < gm_ratio_min
  let gm_ratio_min = vecmin(ratio_down)
end
let gain_sign = 1
if vecmin(dc2.gm_up) <= 0
  let gain_sign = 0
end
if vecmin(gm_down) <= 0
  let gain_sign = 0
end
let amp_gm_us = design * 1e6
let offset_mv = -1e3 * (dc1.plus_up[0] + dc2.minus_up[0]) / 2 / design
let gm_us_20 = gm_down[8] * 1e6
let gm_us_300 = dc2.gm_up[20] * 1e6
set gm_ratio_min = $&gm_ratio_min
set gain_sign = $&gain_sign
set design = $&design
echo "amp_gm_us = $&amp_gm_us"
echo "offset_mv = $&offset_mv"
echo "gm_us_20 = $&gm_us_20"
echo "gm_us_300 = $&gm_us_300"

* Read the output conductance at the design current, eaout moved 10 mV each way and the inputs balanced
alter vdiff dc = 0
alter vk dc = 1
dc veaout -10m 10m 20m
let gout = (i(veaout)[1] - i(veaout)[0]) / 0.02
let gain_db = 20 * log10($design / abs(gout))
echo "gain_db = $&gain_db"
echo "gm_ratio_min = $gm_ratio_min"
echo "gain_sign = $gain_sign"
.endc
.end
