error amplifier offset split
* Two fixtures of one die at the design current. The amplifier runs with a pair of the candidates'
* size that has no mismatch (mm_ok=0), so its offset is the rest of the amplifier alone. The bank
* runs on an ideal tail with its folds held, and each pair in turn gives its own offset.

* Supply and core copies, as in amp_range
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Iib ib 0 3u
Iunit 0 unit {6u/256}
Runit unit 0 {172.4k*256}
Xunit unit unit 0 0 npn13G2 Nx=1 selft=0
Imirror gate 0 6u
Xmirror gate gate vdd vdd sg13_hv_pmos w=60u l=30u ng=4 mm_ok=0

* Amplifier with an ideal pair, eaout held at the mirror gate
Eva va 0 unit 0 1
Vdiff vb va 0
Eeaout eaout_src 0 gate 0 1
Veaout eaout_src eaout 0
Xamp vdd 0 va vb vg ib tail in_a in_b fold_a fold_b low low eaout vmid error_amp
XPA fold_a in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8 mm_ok=0
XPB fold_b in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8 mm_ok=0
Cvg vg 0 1p

* Bank on an ideal tail, folds held near their operating point
Itail vdd btail 6u
Vfa bfa 0 0.4
Vfb bfb 0 0.4
Vbdiff bin_b va 0
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Xbank vdd 0 btail va bin_b bfa bfb s0 s1 s2 s3 s4 s5 s6 s7
+ low low low low low low low low candidate_bank

.option method=gear reltol=1e-4

.control
set num_threads=1

* Find the rest's offset from the output current at +-1 mV
alter vdiff dc = 1m
op
let plus = -i(veaout)
set plus = $&plus
alter vdiff dc = -1m
op
let minus = -i(veaout)
let gm = ($plus - minus) / 0.002
let rest_offset_mv = -1e3 * ($plus + minus) / 2 / gm
let gm_us = gm * 1e6
echo "amp_gm_us = $&gm_us"
echo "rest_offset_mv = $&rest_offset_mv"

* Take each pair in turn
foreach pair 0 1 2 3 4 5 6 7
  alter vs{$pair} dc = $&vdd
  alter vbdiff dc = 1m
  op
  let da = i(vfb) - i(vfa)
  set da = $&da
  alter vbdiff dc = -1m
  op
  let db = i(vfb) - i(vfa)
  let pgm = ($da - db) / 0.002
  let pair_offset_mv = -1e3 * ($da + db) / 2 / pgm
  echo "pair_offset_mv_{$pair} = $&pair_offset_mv"
  alter vs{$pair} dc = 0
end
.endc
.end
