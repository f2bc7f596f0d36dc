* survivor comparator
.subckt survivor_comparator vdd vss eaout vmid ib strobe on decision

* mirror the bias current
* The diode stays on ib while on is low, so the core's copy keeps its load and no step reaches vg.
XMB0 ib ib vss vss sg13_hv_nmos w=4u l=4u ng=2 ; long diode, 5 uA at about 0.9 V
XMB1 tailcopy1 ib vss vss sg13_hv_nmos w=4u l=4u ng=2 ; 1:1 copy for the first stage
XMB2 tail1 on tailcopy1 vss sg13_hv_nmos w=4u l=0.45u ; wide switch, 3 mV drop
XMB3 tailcopy2 ib vss vss sg13_hv_nmos w=4u l=4u ng=2 ; 1:1 copy for the second stage
XMB4 tail2 on tailcopy2 vss sg13_hv_nmos w=4u l=0.45u ; as XMB2

* decouple the bias line
* Hold ib steady against the strobe's edges. Without it the transient stalls on this node at some mismatch draws.
XC3 ib vss cap_cmim w=7u l=7u ; 75 fF

* decouple the tail sources' drains
* They float while on is low. Without these the power-up at the fast process and 27 C stops with a
* timestep too small on tailcopy1 as on rises.
XC4 tailcopy1 vss cap_cmim w=5u l=5u ; 40 fF
XC5 tailcopy2 vss cap_cmim w=5u l=5u ; as XC4

* amplify the input
XM1 prem eaout tail1 vss sg13_hv_nmos w=8u l=1.5u ng=2 ; 12 um2 gives 2.9 mV pair sigma at 29 fF input
XM2 prep vmid tail1 vss sg13_hv_nmos w=8u l=1.5u ng=2 ; matched to XM1
XR1 vdd prem vss rppd w=0.5u l=48u b=5 ; 148k, a 0.37 V drop keeps XM1 saturated near vdd
XR2 vdd prep vss rppd w=0.5u l=48u b=5 ; matched to XR1

* amplify again
XM3 outm prep tail2 vss sg13_hv_nmos w=4u l=2u ; 8 um2, its offset is divided by the first gain of about 5
XM4 outp prem tail2 vss sg13_hv_nmos w=4u l=2u ; matched to XM3
XR3 vdd outm vss rppd w=0.5u l=48u b=5 ; as XR1
XR4 vdd outp vss rppd w=0.5u l=48u b=5 ; as XR1

* filter the latch inputs
* The second stage is slowed to about 25 ns, so the latch's kickback reaches eaout only after it has decided.
XC1 outm vss cap_cmim w=10u l=10u ; 150 fF
XC2 outp vss cap_cmim w=10u l=10u ; matched to XC1

* gate the strobe with on
* minimum logic at 0.45 um, with a wider clock driver for the latch tail and its four resets
XMG1 strobeb strobe vdd vdd sg13_hv_pmos w=1u l=0.45u
XMG2 strobeb on vdd vdd sg13_hv_pmos w=1u l=0.45u
XMG3 strobeb strobe gatemid vss sg13_hv_nmos w=1u l=0.45u
XMG4 gatemid on vss vss sg13_hv_nmos w=1u l=0.45u
XMG5 clk strobeb vdd vdd sg13_hv_pmos w=4u l=0.45u
XMG6 clk strobeb vss vss sg13_hv_nmos w=2u l=0.45u
XMG7 off on vdd vdd sg13_hv_pmos w=1u l=0.45u
XMG8 off on vss vss sg13_hv_nmos w=0.5u l=0.45u

* park the idle nodes
* While on is low these nodes have no path of their own. Tying them to vdd gives the block one
* defined state in an operating point and draws nothing, because the resistor loads are at vdd too.
XMP1 tail1 on vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XMP2 tail2 on vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XMP3 common on vdd vdd sg13_hv_pmos w=0.5u l=0.45u

* latch on the strobe edge
XML0 common clk vss vss sg13_hv_nmos w=4u l=0.45u ; tail switch, regenerates in about 1 ns
XML1 xp outp common vss sg13_hv_nmos w=4u l=1u ; 4 um2, its offset is divided by the preamplifier's gain of about 20
XML2 xm outm common vss sg13_hv_nmos w=4u l=1u ; matched to XML1
XML3 lp lm xp vss sg13_hv_nmos w=2u l=0.45u ; fast regeneration, offset divided as XML1
XML4 lm lp xm vss sg13_hv_nmos w=2u l=0.45u ; matched to XML3
XML5 lp lm vdd vdd sg13_hv_pmos w=2u l=0.45u ; as XML3
XML6 lm lp vdd vdd sg13_hv_pmos w=2u l=0.45u ; matched to XML5

* reset the latch
* minimum switches, the latch has the whole low phase of the strobe to reset
XMR1 lp clk vdd vdd sg13_hv_pmos w=1u l=0.45u
XMR2 lm clk vdd vdd sg13_hv_pmos w=1u l=0.45u
XMR3 xp clk vdd vdd sg13_hv_pmos w=1u l=0.45u
XMR4 xm clk vdd vdd sg13_hv_pmos w=1u l=0.45u

* buffer the latch outputs
* equal minimum inverters, so lp and lm see the same load
XMI1 setp lp vdd vdd sg13_hv_pmos w=1u l=0.45u
XMI2 setp lp vss vss sg13_hv_nmos w=0.5u l=0.45u
XMI3 setm lm vdd vdd sg13_hv_pmos w=1u l=0.45u
XMI4 setm lm vss vss sg13_hv_nmos w=0.5u l=0.45u

* hold the decision
* q is nor(setm, off, qb) and qb is nor(setp, q), so off clears the decision.
* minimum logic, with series PMOS twice as wide
XMS1 qa setm vdd vdd sg13_hv_pmos w=2u l=0.45u
XMS2 qc off qa vdd sg13_hv_pmos w=2u l=0.45u
XMS3 q qb qc vdd sg13_hv_pmos w=2u l=0.45u
XMS4 q setm vss vss sg13_hv_nmos w=0.5u l=0.45u
XMS5 q off vss vss sg13_hv_nmos w=0.5u l=0.45u
XMS6 q qb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMS7 qd setp vdd vdd sg13_hv_pmos w=2u l=0.45u
XMS8 qb q qd vdd sg13_hv_pmos w=2u l=0.45u
XMS9 qb setp vss vss sg13_hv_nmos w=0.5u l=0.45u
XMS10 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u

* drive the decision
XMO1 decision qb vdd vdd sg13_hv_pmos w=2u l=0.45u ; a few ns into the down-shifter and wire
XMO2 decision qb vss vss sg13_hv_nmos w=1u l=0.45u ; as XMO1

* add estimated wire loads
XCW1 prep vss cparasitic c=5f
XCW2 prem vss cparasitic c=5f
XCW3 clk vss cparasitic c=5f
XCW4 decision vss cparasitic c=5f
.ends survivor_comparator
