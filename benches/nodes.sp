node voltages of the reference at no load and at 2 mA
* make nodesets turns the two points that this deck writes into the benches' nodesets. The points
* come from a power-up, not from an operating point: Newton's method from the nodesets of an older
* circuit lands in no state at all, while the start-up brings the core to its state.
.include cells/piesel.spice

Xpiesel vdd vdd_logic 0 vref ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl ctl
+ cmp core_ok_lv piesel

* Supplies ramped over 10 us, logic inputs low so that pair 0 is in the loop
Vsupply vdd_src 0 pwl(0 0 10u {vdd})
Rsupply vdd_src vdd 1
Vlogic vdd_logic 0 pwl(0 0 10u {vdd_logic})
Vctl ctl_src 0 0
Rctl ctl_src ctl 1k

* Pin load, stepped to 2 mA at 60 us
Iload vref 0 pwl(0 0 60u 0 61u 2m)
Cload vref 0 50p

.option method=gear reltol=1e-4 klu
.save all

.control
set num_threads=1

* Keep the points at 58 us, no load, and 78 us, 2 mA
tran 20u 78u 58u 1u
linearize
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
