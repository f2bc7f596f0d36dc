banba core alone, loop closed by an ideal amplifier
* The error amplifier is a high-gain controlled source from vb - va to vg, and the cascode bias
* comes from core_support's own diode pair on an ideal 0.75 uA sink. Neither stands in the IP.

* The core draws all its supply current through Vsupply, a third in each mirror branch
Vsupply vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Xcore vdd 0 va vb vg vcas vbg banba_core

* Stand-in error amplifier
* vg moves at most 0.3 V from 1.1 V below vdd, near its operating point, so the loop has no
* solution far from it. A gain of 1e4 leaves under 10 uV between va and vb.
Vrest vdd_bias vrest 1.1
Bamp vg 0 v = v(vrest) + 0.3 * tanh(1e4 / 0.3 * (v(vb) - v(va)))
.nodeset v(va)=0.546 v(vb)=0.546 v(vbg)=0.6 v(xcore.vq)=0.491 v(vg)={vdd - 1.14}

* Cascode bias, as in core_support
XD1 cs1 cs1 vdd_bias vdd_bias sg13_hv_pmos w=7.5u l=30u
XD2 vcas vcas cs1 cs1 sg13_hv_pmos w=2.5u l=2u
Icas vcas 0 0.75u

.option method=gear reltol=1e-4

.control
set num_threads=1
op

* Check the branch current against 600 mV / R3
* The layout's devices are renumbered, so the current comes from the supply. Each branch
* carries vbg / R3, and the ratio reads vbg / 600 mV.
let branch = -i(vsupply) / 3
let core_ratio = v(vbg) / 0.6
echo "core_ratio = $&core_ratio"
if core_ratio < 0.9
  echo "core output is below 90% of 600 mV, the core rests in a low-current state"
  quit 1
end
if core_ratio > 1.1
  echo "core output is above 110% of 600 mV, the core rests in a high-current state"
  quit 1
end

* Report the output and the loop's inputs
let vbg_mv = 1000 * v(vbg)
let input_uv = 1e6 * (v(va) - v(vb))
let branch_ua = 1e6 * branch
echo "vbg_mv = $&vbg_mv"
echo "input_uv = $&input_uv"
echo "branch_ua = $&branch_ua"
.endc
.end
