output noise
.include benches/reference.inc

* ngspice's noise analysis does not run with KLU, which reference.inc sets
.option sparse

.control
set num_threads=1

* Check the operating point
op
let ratio = v(xpiesel.vbg) / 0.6
echo "core_ratio = $&ratio"
if ratio < 0.9
  echo "core current is below 90% of its design value (vbg under 540 mV), the core rests in a low-current state"
  quit 1
end
if ratio > 1.1
  echo "core current is above 110% of its design value (vbg over 660 mV), the core rests in a high-current state"
  quit 1
end

* Take the density at the pin
noise v(vref) vsupply lin 1 1k 1k
setplot noise1
let noise_1k_nv = onoise_spectrum * 1e9
echo "noise_1k_nv = $&noise_1k_nv"
rusage time
.endc
.end
