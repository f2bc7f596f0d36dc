* output buffer
.subckt output_buffer vdd vss vbg vref ib
* The loop is closed here, so that buffer_loop can open it on output_buffer_amp.
Xamp vdd vss vbg vref vref ib output_buffer_amp
.ends output_buffer

* output buffer amplifier
.subckt output_buffer_amp vdd vss vinp vinn vout ib

* derive the bias lines from ib
XM1 ib ib vss vss sg13_hv_nmos w=30u l=30u ng=5 ; ib diode, 1 uA a finger, long so the folding sinks match
XM2 pbias ib vss vss sg13_hv_nmos w=12u l=30u ng=2 ; 2 uA into the PMOS reference
* pbias also drives the load cascodes, so the width of XM3 sets the load Vsd (about 0.25 V).
XM3 pbias pbias vdd vdd sg13_hv_pmos w=3.5u l=4u ; Vsg about 0.25 V above that of XM16

* stack diodes for the NMOS cascode gate
* The stack runs on its own 1 uA rather than on ib, which keeps the ib pin near 1 V for the core's source.
XM4 ncasc pbias vdd vdd sg13_hv_pmos w=1.75u l=4u ; 1 uA, half of XM3
XM5 ncasc ncasc stack vss sg13_hv_nmos w=5u l=2u ; density of XM12 and XM13
XM6 stack stack vss vss sg13_hv_nmos w=6u l=30u ; density of XM1, so the fold nodes sit at its Vgs

* feed the input pair
XM7 tail pbias vdd vdd sg13_hv_pmos w=14u l=4u ng=4 ; 8 uA, four fingers of XM3
* The pair sits in its own well on tail. With the bulk on vdd the body effect carried supply ripple into tail.
XM8 fold_minus vinn tail tail sg13_hv_pmos w=200u l=2.5u ng=8 ; 500 um2 for 0.29 mV offset sigma, small enough for a fast tail
XM9 fold_plus vinp tail tail sg13_hv_pmos w=200u l=2.5u ng=8 ; matched to XM8

* fold into the NMOS cascodes
XM10 fold_minus ib vss vss sg13_hv_nmos w=36u l=30u ng=6 ; 6 uA, low gm/Id keeps its offset share near 0.13 mV
XM11 fold_plus ib vss vss sg13_hv_nmos w=36u l=30u ng=6 ; matched to XM10
XM12 mirror ncasc fold_minus vss sg13_hv_nmos w=10u l=2u ng=2 ; 2 uA folded branch
XM13 gate ncasc fold_plus vss sg13_hv_nmos w=10u l=2u ng=2 ; matched to XM12

* load with a cascoded PMOS mirror
XM14 load_minus mirror vdd vdd sg13_hv_pmos w=16u l=5u ; short enough for a mirror pole near 5 MHz
XM15 load_plus mirror vdd vdd sg13_hv_pmos w=16u l=5u ; matched to XM14
XM16 mirror pbias load_minus vdd sg13_hv_pmos w=16u l=1u ; low Vdsat, so gate can rise to vdd - 0.45 V
XM17 gate pbias load_plus vdd sg13_hv_pmos w=16u l=1u ; matched to XM16

* drive the pin
XM18 vout gate vdd vdd sg13_hv_pmos w=100u l=0.5u ng=10 ; Vsg 1.5 V at 2 mA from 2.7 V, not below 0.5 V unloaded
XM19 vout ib vss vss sg13_hv_nmos w=72u l=10u ng=6 ; bleed of about 36 uA, sets the pass pole at no load

* compensate the loop
XC1 gate miller cap_cmim w=54u l=54u ; 4.4 pF, first stage crosses unity near 2.9 MHz
* Rz is far above 1/gm of the pass device on purpose. Its zero props up the phase at no load, where the
* output pole lies below the crossover. A larger Rz costs gain margin at 2 mA.
XR1 miller vout vss rppd w=1u l=66u ; 17 kOhm

* filter the input
* The core drives vinp through 100 kOhm, and the Cgs of XM9 would put a pole at a few MHz into the loop.
XC2 vinp vss cap_cmim w=60u l=60u ; 5.4 pF holds vinp

* add estimated wire loads, and the well of XM8 and XM9 on tail
XCW1 tail vss cparasitic c=200f
XCW2 fold_minus vss cparasitic c=20f
XCW3 fold_plus vss cparasitic c=20f
XCW4 mirror vss cparasitic c=20f
XCW5 gate vss cparasitic c=20f
.ends output_buffer_amp
