node voltages of the reference at no load and at 2 mA
* make nodesets turns the load sweep that this deck writes into the benches' nodesets.
.include benches/reference.inc
.save all

.control
set num_threads=1

* Step the load, each point from the last solution
dc iload 0 2m 0.25m
let ratio = v(xpiesel.vbg) / 0.6
let lowest = vecmin(ratio)
echo "core_ratio = $&lowest"
if lowest < 0.9
  echo "core current is below 90% of its design value (vbg under 540 mV), the core rests in a low-current state"
  quit 1
end
let highest = vecmax(ratio)
if highest > 1.1
  echo "core current is above 110% of its design value (vbg over 660 mV), the core rests in a high-current state"
  quit 1
end
set filetype=ascii
write nodes.raw
.endc
.end
