node voltages of the reference at no load and at 2 mA
* make nodesets turns the load sweep that this deck writes into the benches' nodesets.
.include benches/reference.inc
.save all

* Sparse 1.3: with reference.inc's KLU the fast corner's first point found no operating point,
* gmin stepping and ngspice's transient operating point failing in turn
.option sparse

.control
set num_threads=1

* Step the load, each point from the last solution
dc iload 0 2m 0.25m
let ratio = @n.xpiesel.xcore.xma.nsg13_hv_pmos[ids] * v(xpiesel.vbg) / (0.6 * @n.xpiesel.xcore.xmo.nsg13_hv_pmos[ids])
let lowest = vecmin(ratio)
echo "core_ratio = $&lowest"
if lowest < 0.9
  echo "core branch current is below 90% of 600 mV / R3, the core rests in a low-current state"
  quit 1
end
let highest = vecmax(ratio)
if highest > 1.1
  echo "core branch current is above 110% of 600 mV / R3, the core rests in a high-current state"
  quit 1
end
set filetype=ascii
write nodes.raw
.endc
.end
