candidate bank alone, on an ideal tail with its folds held
* Each pair in turn is switched in straight and then crossed. The tail is an ideal 6 uA source,
* the inputs sit at a scaled copy of the core's 1x node, and the folds are held at 0.4 V, near the
* error amplifier's operating point.

Vdd vdd 0 {vdd}
Itail vdd tail 6u

* Inputs at the core's va, in_b - in_a set by Vdiff
* The 1x node is scaled by 256: one unit npn13G2 beside R1 times 256, fed a 256th of the branch.
Iunit 0 unit {6u/256}
Runit unit 0 {172.4k*256}
Xunit unit unit 0 0 npn13G2 Nx=1 selft=0
Eina in_a 0 unit 0 1
Vdiff in_b in_a 0

* Folds held, their currents read
Vfa fold_a 0 0.4
Vfb fold_b 0 0.4

* Switch lines, every pair open
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0
Vs6 s6 0 0
Vs7 s7 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Vc7 c7 0 0
Xbank vdd 0 tail in_a in_b fold_a fold_b s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7 candidate_bank

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
set gm_id_min = 1e3
set crossed_ok = 1

* Take each pair in turn, straight and then crossed
* A rise of in_b takes current from the B side, so the pair's gm is read from fold_a - fold_b.
foreach pair 0 1 2 3 4 5 6 7
  alter vs{$pair} dc = $supply
  alter vdiff dc = 1m
  op
  let plus = i(vfa) - i(vfb)
  let side = (i(vfa) + i(vfb)) / 2
  set plus = $&plus
  set side = $&side
  alter vdiff dc = -1m
  op
  let minus = i(vfa) - i(vfb)
  let straight = ($plus - minus) / 0.002
  set straight = $&straight
  let gm_id = straight / $side
  let side_ua = $side * 1e6
  echo "gm_id_{$pair} = $&gm_id"
  echo "side_ua_{$pair} = $&side_ua"
  if gm_id < $gm_id_min
    set gm_id_min = $&gm_id
  end
  alter vs{$pair} dc = 0

  * A crossed pair must give the straight transconductance with its sign reversed
  alter vc{$pair} dc = $supply
  alter vdiff dc = 1m
  op
  let plus = i(vfa) - i(vfb)
  set plus = $&plus
  alter vdiff dc = -1m
  op
  let minus = i(vfa) - i(vfb)
  let ratio = -($plus - minus) / 0.002 / $straight
  echo "crossed_ratio_{$pair} = $&ratio"
  if abs(ratio - 1) > 0.01
    set crossed_ok = 0
  end
  alter vc{$pair} dc = 0
end
echo "gm_id_min = $gm_id_min"
echo "crossed_ok = $crossed_ok"
.endc
.end
