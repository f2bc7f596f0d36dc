error amplifier over the core current range
* The error amplifier and its bank alone, with pair 0 in the loop. Every bias follows the core
* current k times its design value: ib from an ideal sink, va from a scaled copy of the core's
* 1x node, and eaout held at the gate of a copy of the core mirror carrying that current.

.param k=1

* Supply and control lines, pair 0 straight and the loop closed
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

* Core current copies
* The 1x node is scaled by 256: one unit npn13G2 beside R1 times 256, fed a 256th of the branch.
Iib ib 0 {3u*k}
Iunit 0 unit {6u*k/256}
Runit unit 0 {172.4k*256}
Xunit unit unit 0 0 npn13G2 Nx=1 selft=0
Imirror gate 0 {6u*k}
Xmirror gate gate vdd vdd sg13_hv_pmos w=60u l=30u ng=4

* Inputs near the operating point, vb - va set by Vdiff
Eva va 0 unit 0 1
Vdiff vb va 0

* eaout held at the mirror gate
Eeaout eaout_src 0 gate 0 1
Veaout eaout_src eaout 0

* Amplifier and bank
Xamp vdd 0 va vb vg ib tail in_a in_b fold_a fold_b low low eaout vmid error_amp
Xbank vdd 0 tail in_a in_b fold_a fold_b high low low low low low low low
+ low low low low low low low low candidate_bank
Cvg vg 0 1p

.option method=gear reltol=1e-4

.control
set num_threads=1

* Find the design current's transconductance first, as the scale of the others
let gm_ratio_min = 1e3
let gain_sign = 1
set design = 0
foreach step 100 20 30 50 70 130 160 200 250 300
  let ratio = $step / 100
  alterparam k = $&ratio
  reset

  * Read the output current at +1 mV and -1 mV
  alter vdiff dc = 1m
  op
  let plus = -i(veaout)
  set plus = $&plus
  alter vdiff dc = -1m
  op
  let minus = -i(veaout)
  let gm = ($plus - minus) / 0.002
  let gm_us = gm * 1e6
  let plus_na = $plus * 1e9
  let minus_na = minus * 1e9
  let offset_mv = -1e3 * ($plus + minus) / 2 / gm
  echo "iout_plus_na_{$step} = $&plus_na"
  echo "iout_minus_na_{$step} = $&minus_na"
  echo "gm_us_{$step} = $&gm_us"
  echo "offset_mv_{$step} = $&offset_mv"

  * Compare with the design current's transconductance scaled by k
  if $step = 100
    set design = $&gm
  end
  let scaled = gm / (ratio * $design)
  if scaled < gm_ratio_min
    let gm_ratio_min = scaled
  end
  if gm <= 0
    let gain_sign = 0
  end

  * Show the operating point and each stage's saturation margin
  let side = @n.xbank.xpa0.nsg13_hv_pmos[ids] * 1e6
  let pgm = @n.xbank.xpa0.nsg13_hv_pmos[gm] / @n.xbank.xpa0.nsg13_hv_pmos[ids]
  let sink = @n.xamp.xsa.nsg13_hv_nmos[ids] * 1e6
  let branch = @n.xamp.xka.nsg13_hv_nmos[ids] * 1e6
  echo "at $step%: pair side $&side uA, gm/Id $&pgm /V, sink $&sink uA, output branch $&branch uA"
  let fa = v(fold_a)
  let tv = v(tail)
  let ev = v(eaout)
  let vav = v(va)
  let vc = v(xamp.vcn)
  let vm = v(vmid)
  let drop = 1e3 * (v(xbank.da0) - v(fold_a))
  echo "at $step%: va $&vav V, tail $&tv V, fold_a $&fa V, vcn $&vc V, eaout $&ev V, vmid $&vm V, drain switch drop $&drop mV"
  let msa = @n.xamp.xsa.nsg13_hv_nmos[vds] - @n.xamp.xsa.nsg13_hv_nmos[vdss]
  let mka = @n.xamp.xka.nsg13_hv_nmos[vds] - @n.xamp.xka.nsg13_hv_nmos[vdss]
  let mqa = abs(@n.xamp.xqa.nsg13_hv_pmos[vds]) - abs(@n.xamp.xqa.nsg13_hv_pmos[vdss])
  let mla = abs(@n.xamp.xla.nsg13_hv_pmos[vds]) - abs(@n.xamp.xla.nsg13_hv_pmos[vdss])
  let mpa = abs(@n.xbank.xpa0.nsg13_hv_pmos[vds]) - abs(@n.xbank.xpa0.nsg13_hv_pmos[vdss])
  let mpt = abs(@n.xamp.xpt.nsg13_hv_pmos[vds]) - abs(@n.xamp.xpt.nsg13_hv_pmos[vdss])
  echo "at $step%: saturation margins (V) sink $&msa, cascode $&mka, load cascode $&mqa, load $&mla, pair $&mpa, tail $&mpt"
end
echo "gm_ratio_min = $&gm_ratio_min"
echo "gain_sign = $&gain_sign"
.endc
.end
