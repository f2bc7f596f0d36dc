supply rejection at 10 kHz
.include benches/reference.inc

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

* Ripple the supply
alter vsupply acmag = 1
ac dec 10 100 1meg
let rejection = -db(v(vref))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
rusage time
.endc
.end
