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
XPB  pbb  vg   vdd vdd sg13_hv_pmos w=50u l=30u ; 5 uA to the buffer
XQB  ib_buf vcas pbb pbb sg13_hv_pmos w=10u l=2u
XPC  pcc  vg   vdd vdd sg13_hv_pmos w=50u l=30u ; 5 uA to the comparator
XQC  ib_cmp vcas pcc pcc sg13_hv_pmos w=10u l=2u

* Current detector
* det = I * Rx is compared with va. In the low-current state the diodes are off and va = I * R1,
* so det < va there. Rx is rhigh, whose TC tracks the falling CTAT share of the branch current
* and holds the release point near 75% of the final current from -40 to 105 C.
XPX  px   vg   vdd vdd sg13_hv_pmos w=7.5u l=30u ; an eighth of the core current
XQX  det  vcas px  px  sg13_hv_pmos w=2.5u l=2u
XRX1 det  dh   vss rhigh w=1u l=345u b=0       ; tuned on the release point
XRX2 dh   vss  vss rhigh w=1u l=345u b=0       ; tap at det / 2 for the overcurrent test

* Comparator, det > va
XPT  ct   vg   vdd vdd sg13_hv_pmos w=5u l=30u ; 0.5 uA tail
XP1  c1   det  ct  ct  sg13_hv_pmos w=4u l=4u
XP2  co   va   ct  ct  sg13_hv_pmos w=4u l=4u
XN1  c1   c1   vss vss sg13_hv_nmos w=2u l=4u
XN2  co   c1   vss vss sg13_hv_nmos w=3u l=4u ; 1.5 times XN1, so co stays low while det and va both sit near zero

* Current test for core_ok
* dk = I/8 * Rk plus a foot of npn13G2 across Rf, all rppd, so the test follows the core's own
* resistors over the kit's corners. The foot runs at about a fifth of the current density of the
* core's 1x units, so dk - va gains a PTAT share that holds the trip between 80 and 87% of the final
* current from -40 to 105 C. Below the foot's knee dk = I/8 * (Rk + Rf), 0.79 times va = I * R1.
XPY  py   vg   vdd vdd sg13_hv_pmos w=7.5u l=30u ; an eighth of the core current
XQY  dk   vcas py  py  sg13_hv_pmos w=2.5u l=2u
XRK  dk   df   vss rppd w=1u l=327u b=0        ; 85 kOhm, sets the trip
XRF  df   vss  vss rppd w=1u l=3846u b=0       ; 1 MOhm, keeps the foot below va at low current
Xfoot df   df   vss npn_foot32                  ; 128 unit areas, 2 nA each at 27 C against 11 nA in the core

* Comparator, dk > va
* Balanced, so the threshold is the ladder's alone. The kit's mismatch figures give each input device
* 0.5 mV and each load 0.55 mV (1 sigma), against about 12 mV between dk and va at 105 C.
XPQ  cq   vg   vdd vdd sg13_hv_pmos w=5u l=30u ; 0.5 uA tail
XP7  q1   dk   cq  cq  sg13_hv_pmos w=20u l=4u
XP8  qo   va   cq  cq  sg13_hv_pmos w=20u l=4u
XN7  q1   q1   vss vss sg13_hv_nmos w=8u l=20u
XN8  qo   q1   vss vss sg13_hv_nmos w=8u l=20u

* Comparator, det / 2 > va
* Above about 1.5 times the final current the error amplifier's bias has no headroom left, and
* the loop can hold a second operating point there, so vg is pulled back up.
XPW  cw   vg   vdd vdd sg13_hv_pmos w=5u l=30u ; 0.5 uA tail
XP5  w1   dh   cw  cw  sg13_hv_pmos w=4u l=4u
XP6  oc   va   cw  cw  sg13_hv_pmos w=4u l=4u
XN5  w1   w1   vss vss sg13_hv_nmos w=2u l=4u
XN6  oc   w1   vss vss sg13_hv_nmos w=3u l=4u ; as XN2
XC1  ocn  oc   vss vss sg13_hv_nmos w=1u l=1u
XC2  ocn  vss  vdd vdd sg13_hv_pmos w=0.5u l=100u ; weak load, on with no bias current
XPK  vg   ocn  vdd vdd sg13_hv_pmos w=0.5u l=2u ; pulls vg up at about 20 uA, so the loop takes over without a dip

* Supply check, so that no contest runs on a supply that starves the error amplifier
XRD1 vdd  dv   vss rhigh w=1u l=2443u b=0      ; 3.33 MOhm, trips near 2.6 V, below the 2.7 V of the slow corner
XRD2 dv   vss  vss rhigh w=1u l=733u b=0       ; 1 MOhm, vdd / 4.33
XPU  su   vg   vdd vdd sg13_hv_pmos w=5u l=30u ; 0.5 uA tail
XP3  s1   dv   su  su  sg13_hv_pmos w=4u l=4u
XP4  so   vbg  su  su  sg13_hv_pmos w=4u l=4u
XN3  s1   s1   vss vss sg13_hv_nmos w=2u l=4u
XN4  so   s1   vss vss sg13_hv_nmos w=2u l=4u

* Gain stages
* The comparator outputs swing only to their tail nodes, near 1.5 V, so each drives an NMOS
* against a weak always-on load. cn is high, and the start-up pulls vg down, while no bias
* current flows at all.
XG1  cn   co   vss vss sg13_hv_nmos w=1u l=1u
XG2  cn   vss  vdd vdd sg13_hv_pmos w=0.5u l=100u ; weak load, on with no bias current
XG5  qn   qo   vss vss sg13_hv_nmos w=1u l=1u
XG6  qn   vss  vdd vdd sg13_hv_pmos w=0.5u l=100u
XG3  sn   so   vss vss sg13_hv_nmos w=1u l=1u
XG4  sn   vss  vdd vdd sg13_hv_pmos w=0.5u l=100u

* Hold cn and sn at vdd during a supply ramp
* Below about 1.5 V the weak loads cannot lift these nodes, and core_ok would follow vdd.
XCN  vdd  cn   cap_cmim w=7u l=7u ; 75 fF, several times the node's capacitance to vss
XCS  vdd  sn   cap_cmim w=7u l=7u ; as XCN
XCQ  vdd  qn   cap_cmim w=7u l=7u ; as XCN

* core_ok, current and supply tests passed
XA1  na   qn   vdd vdd sg13_hv_pmos w=2u l=0.5u
XA2  nor  sn   na  vdd sg13_hv_pmos w=2u l=0.5u
XA3  nor  qn   vss vss sg13_hv_nmos w=0.5u l=0.5u
XA4  nor  sn   vss vss sg13_hv_nmos w=0.5u l=0.5u
XA5  okn  nor  vdd vdd sg13_hv_pmos w=1u l=0.5u
XA6  okn  nor  vss vss sg13_hv_nmos w=0.5u l=0.5u
XA7  core_ok okn vdd vdd sg13_hv_pmos w=1u l=0.5u
XA8  core_ok okn vss vss sg13_hv_nmos w=0.5u l=0.5u

* Start-up, pulls vg down while the current test fails
XSU  vg   cn   vss vss sg13_hv_nmos w=0.5u l=4u ; about 10 uA, slews vg in a few us
XSV  vcas cn   vss vss sg13_hv_nmos w=0.5u l=4u ; opens the cascodes, whose own bias needs core current

* Estimated wire loads
XCWV vg   vss  cparasitic c=100f ; mirror gates across the core
XCWC vcas vss  cparasitic c=60f
XCWD det  vss  cparasitic c=20f
XCWK dk   vss  cparasitic c=20f
.ends core_support

* The current test's foot, 32 npn13G2 of four unit areas each
* Nx=4 as fewer instances cost less in every analysis. The model draws its 10% IS mismatch once for
* each instance, so the foot's IS varies by 1.8%, about 0.5 mV at the trip.
.subckt npn_foot32 c b e
XG1 c b e npn_foot16
XG2 c b e npn_foot16
.ends npn_foot32

* Sixteen npn13G2, selft=0 as in the core, since each carries about 8 nA
.subckt npn_foot16 c b e
XQ1  c b e e npn13G2 Nx=4 selft=0
XQ2  c b e e npn13G2 Nx=4 selft=0
XQ3  c b e e npn13G2 Nx=4 selft=0
XQ4  c b e e npn13G2 Nx=4 selft=0
XQ5  c b e e npn13G2 Nx=4 selft=0
XQ6  c b e e npn13G2 Nx=4 selft=0
XQ7  c b e e npn13G2 Nx=4 selft=0
XQ8  c b e e npn13G2 Nx=4 selft=0
XQ9  c b e e npn13G2 Nx=4 selft=0
XQ10 c b e e npn13G2 Nx=4 selft=0
XQ11 c b e e npn13G2 Nx=4 selft=0
XQ12 c b e e npn13G2 Nx=4 selft=0
XQ13 c b e e npn13G2 Nx=4 selft=0
XQ14 c b e e npn13G2 Nx=4 selft=0
XQ15 c b e e npn13G2 Nx=4 selft=0
XQ16 c b e e npn13G2 Nx=4 selft=0
.ends npn_foot16
