vref from no load to 2 mA
.include benches/reference.inc
.save v(vref) v(xpiesel.vbg) v(xpiesel.xbuffer.xamp.gate) v(vdd)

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

* Report both ends
let last = length(v(vref)) - 1
let gate_0 = v(xpiesel.xbuffer.xamp.gate)[0]
let gate_2 = v(xpiesel.xbuffer.xamp.gate)[last]
let vsg_0 = v(vdd)[0] - gate_0
let vsg_2 = v(vdd)[last] - gate_2
let offset_0 = 1000 * (v(vref)[0] - v(xpiesel.vbg)[0])
let offset_2 = 1000 * (v(vref)[last] - v(xpiesel.vbg)[last])
echo "no load: first-stage output $&gate_0 V, pass Vsg $&vsg_0 V, vref - vbg $&offset_0 mV"
echo "2 mA: first-stage output $&gate_2 V, pass Vsg $&vsg_2 V, vref - vbg $&offset_2 mV"
let change = 1000 * abs(v(vref)[last] - v(vref)[0])
echo "load_reg_mv = $&change"
rusage time
.endc
.end
