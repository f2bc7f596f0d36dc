* core support
.subckt core_support vdd vss va vbg vg vcas ib_ea ib_buf ib_cmp core_ok

* Loop capacitor on vg
* Tied to vdd so the mirror current holds through supply ripple and through a contest.
XCL1 vdd vg cap_cmim w=64u l=64u ; 6.1 pF each, 24.6 pF in all, over 70 times eaout
XCL2 vdd vg cap_cmim w=64u l=64u
XCL3 vdd vg cap_cmim w=64u l=64u
XCL4 vdd vg cap_cmim w=64u l=64u

* Reference sink, 0.75 uA
XPN  nref vg   vdd vdd sg13_hv_pmos w=7.5u l=30u ; an eighth of the core mirror
XND  nref nref vss vss sg13_hv_nmos w=2u l=10u  ; diode for the sinks below

* Cascode bias, 0.75 uA through a mirror-like and a cascode-like diode
XNS  vcas nref vss vss sg13_hv_nmos w=2u l=10u
XD1  cs1  cs1  vdd vdd sg13_hv_pmos w=7.5u l=30u ; the core mirror's density
XD2  vcas vcas cs1 cs1 sg13_hv_pmos w=2.5u l=2u  ; the core cascodes' density
XCC  vdd  vcas cap_cmim w=20u l=20u              ; 0.6 pF, holds vcas below vdd through start-up steps

* Bias outputs
XNE  ib_ea nref vss vss sg13_hv_nmos w=8u l=10u ; 3 uA sunk from the error amplifier
XPB  pbb  vg   vdd vdd sg13_hv_pmos w=25u l=30u ; 2.5 uA to the buffer
XQB  ib_buf vcas pbb pbb sg13_hv_pmos w=5u l=2u
XPC  pcc  vg   vdd vdd sg13_hv_pmos w=50u l=30u ; 5 uA to the comparator
XQC  ib_cmp vcas pcc pcc sg13_hv_pmos w=10u l=2u

* Current detectors, taps of copies of the core current into rppd
* Each comparator below trips where a tap exceeds va + p. The offset p is built into the
* comparator and grows with temperature, which cancels most of the fall of va with temperature.
* det takes an eighth of the core current, cascoded like the core: det releases the start-up and
* dq gives core_ok. doc takes another eighth without a cascode, so it keeps its current up to
* three times the design current at 2.7 V.
XPX  px   vg   vdd vdd sg13_hv_pmos w=7.5u l=30u
XQX  det  vcas px  px  sg13_hv_pmos w=2.5u l=2u
XRX1 det  dq   vss rppd w=0.5u l=390u b=0   ; tuned on the release and core_ok points
XRX2 dq   vss  vss rppd w=0.5u l=3170u b=0
XPY  doc  vg   vdd vdd sg13_hv_pmos w=7.5u l=30u
XRY  doc  vss  vss rppd w=0.5u l=2300u b=0  ; tuned on the over-current point

* Comparator, release of the start-up
* The tap's input is 40 times as wide as va's and the output mirror is 10 times its diode, so
* the output rises where va's device carries 10 times the tap's current. Both inputs sit in their
* own well on the tail.
XPT  ct   vg   vdd vdd sg13_hv_pmos w=5u l=30u ; 0.5 uA tail
XP1  c1   det  ct  ct  sg13_hv_pmos w=100u l=2u
XP2  co   va   ct  ct  sg13_hv_pmos w=1u l=4u
XN1  c1   c1   vss vss sg13_hv_nmos w=1u l=8u
XN2  co   c1   vss vss sg13_hv_nmos w=20u l=8u ; also holds co low with no current at all

* Comparator, core_ok current test
* core_ok asks for about 87% of the final current, more than the start-up's release. A core whose
* error amplifier is starved at a low supply rests between the two and must not pass.
XPQ  cq   vg   vdd vdd sg13_hv_pmos w=5u l=30u
XP7  q1   dq   cq  cq  sg13_hv_pmos w=100u l=2u
XP8  qo   va   cq  cq  sg13_hv_pmos w=1u l=4u
XN7  q1   q1   vss vss sg13_hv_nmos w=1u l=8u
XN8  qo   q1   vss vss sg13_hv_nmos w=20u l=8u

* Comparator, over-current test
* Above about 1.5 times the final current the error amplifier's bias has no headroom left and
* the loop can hold a second operating point there, so vg is pulled back up from about 1.3 times.
XPW  cw   vg   vdd vdd sg13_hv_pmos w=5u l=30u
XP5  w1   doc  cw  cw  sg13_hv_pmos w=100u l=2u
XP6  oc   va   cw  cw  sg13_hv_pmos w=1u l=4u
XN5  w1   w1   vss vss sg13_hv_nmos w=1u l=8u
XN6  oc   w1   vss vss sg13_hv_nmos w=20u l=8u

* Supply check, so that no contest runs on a supply that starves the error amplifier
* It compares a share of vdd with doc, which sits at a fixed multiple of 600 mV once the core is
* at its current. vbg would do as well, but vbg is held low until core_ok.
XRD1 vdd  dv   vss rppd w=0.5u l=6335u b=0 ; tuned on a 2.6 V trip
XRD2 dv   vss  vss rppd w=0.5u l=3280u b=0
XPU  su   vg   vdd vdd sg13_hv_pmos w=5u l=30u ; 0.5 uA tail
XP3  s1   dv   su  su  sg13_hv_pmos w=4u l=4u
XP4  so   doc  su  su  sg13_hv_pmos w=4u l=4u
XN3  s1   s1   vss vss sg13_hv_nmos w=2u l=4u
XN4  so   s1   vss vss sg13_hv_nmos w=2u l=4u

* Gain stages
* The comparator outputs swing only to their tail nodes, so each drives an NMOS against a weak
* always-on load. cn is high, and the start-up pulls vg down, while no bias current flows at all.
XG1  cn   co   vss vss sg13_hv_nmos w=1u l=1u
XG2  cn   vss  vdd vdd sg13_hv_pmos w=0.5u l=100u ; weak load, on with no bias current
XG5  qn   qo   vss vss sg13_hv_nmos w=1u l=1u
XG6  qn   vss  vdd vdd sg13_hv_pmos w=0.5u l=100u
XG3  sn   so   vss vss sg13_hv_nmos w=1u l=1u
XG4  sn   vss  vdd vdd sg13_hv_pmos w=0.5u l=100u
XG7  ocn  oc   vss vss sg13_hv_nmos w=1u l=1u
XG8  ocn  vss  vdd vdd sg13_hv_pmos w=0.5u l=100u

* Hold the gain stages at vdd during a supply ramp
* Below about 1.5 V the weak loads cannot lift these nodes, and core_ok would follow vdd.
XCN  vdd  cn   cap_cmim w=7u l=7u ; 75 fF, several times the node's capacitance to vss
XCS  vdd  sn   cap_cmim w=7u l=7u ; as XCN
XCQ  vdd  qn   cap_cmim w=7u l=7u ; as XCN
XCO  vdd  ocn  cap_cmim w=7u l=7u ; as XCN

* core_ok, current and supply tests passed and no over-current
XI1  ocp  ocn  vdd vdd sg13_hv_pmos w=1u l=0.5u
XI2  ocp  ocn  vss vss sg13_hv_nmos w=0.5u l=0.5u
XA1  na   qn   vdd vdd sg13_hv_pmos w=3u l=0.5u
XA2  nb   sn   na  vdd sg13_hv_pmos w=3u l=0.5u
XA9  nor  ocp  nb  vdd sg13_hv_pmos w=3u l=0.5u
XA3  nor  qn   vss vss sg13_hv_nmos w=0.5u l=0.5u
XA4  nor  sn   vss vss sg13_hv_nmos w=0.5u l=0.5u
XA10 nor  ocp  vss vss sg13_hv_nmos w=0.5u l=0.5u
XA5  okn  nor  vdd vdd sg13_hv_pmos w=1u l=0.5u
XA6  okn  nor  vss vss sg13_hv_nmos w=0.5u l=0.5u
XA7  core_ok okn vdd vdd sg13_hv_pmos w=1u l=0.5u
XA8  core_ok okn vss vss sg13_hv_nmos w=0.5u l=0.5u

* Start-up, pulls vg down while the current test fails
XSU  vg   cn   vss vss sg13_hv_nmos w=0.5u l=4u ; slews vg in a few us
XSV  vcas cn   vss vss sg13_hv_nmos w=0.5u l=4u ; opens the cascodes, whose own bias needs core current

* Hold vbg, and with it vref, at ground until core_ok
* On a slow supply ramp the starved amplifier leaves the core at its over-current limit, near 0.8 V
* at vbg, until the supply passes about 2.3 V, and the buffer would pass that to vref.
XHB  vbg  okn  vss vss sg13_hv_nmos w=2u l=1u ; sinks the output branch at any current the tests allow

* Over-current pull-up
XPK  vg   ocn  vdd vdd sg13_hv_pmos w=0.5u l=2u ; about 20 uA, several times what the amplifier can sink

* Estimated wire loads
XCWV vg   vss  cparasitic c=100f ; mirror gates across the core
XCWC vcas vss  cparasitic c=60f
XCWD det  vss  cparasitic c=20f
XCWY doc  vss  cparasitic c=20f
.ends core_support
