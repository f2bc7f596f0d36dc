* error amplifier
.subckt error_amp vdd vss va vb vg ib tail in_a in_b fold_a fold_b contest int_reset eaout vmid

* PMOS bias, 3 uA sunk at ib by the core
* Every branch is a fixed ratio of ib and stays in saturation from 0.2 to 3 times the core
* current, so the gain holds wherever the core's loop can rest.
XPD  ib   ib   vdd vdd sg13_hv_pmos w=6u l=8u
XPT  tail ib   vdd vdd sg13_hv_pmos w=12u l=8u   ; 6 uA tail, 3 uA a side
XPR  nr   ib   vdd vdd sg13_hv_pmos w=2u l=8u    ; 1 uA into the sink replica
XPC  vcn  ib   vdd vdd sg13_hv_pmos w=1u l=8u    ; 0.5 uA into the cascode bias

* Sink replica and sink gate
XNR  nr   nr   rr  vss sg13_hv_nmos w=40u l=25u ng=4 ; a quarter of a sink
XRR  rr   vss  vss rppd w=1u l=577u b=0         ; 150 kOhm, the sinks' 0.15 V drop

* Cascode gate
* The diode runs at four times the sinks' density and its resistor drops less than theirs, so
* the sinks keep 30 to 140 mV of saturation margin at 0.2 to 3 times the current while fold_a
* and fold_b stay below the pair's drain limit at fast and hot.
XNC  vcn  vcn  rc  vss sg13_hv_nmos w=2.5u l=25u
XRC  rc   vss  vss rppd w=1u l=846u b=0         ; 220 kOhm, 0.11 V

* Folding sinks, degenerated
* The sinks carry the pair's 3 uA plus the output branch's 1 uA. Their Vt mismatch is divided by
* the resistor drop plus Id/gm, and each sink has 4000 um2 for matching.
XSA  fold_a nr sa  vss sg13_hv_nmos w=160u l=25u ng=16 ; 4 uA
XSB  fold_b nr sb  vss sg13_hv_nmos w=160u l=25u ng=16 ; as XSA
XRSA sa   vss  vss rppd w=4u l=577u b=0          ; 37.5 kOhm, 0.15 V, kept low for 3 times the current
XRSB sb   vss  vss rppd w=4u l=577u b=0          ; as XRSA

* Folding cascodes
XKA  eaout vcn fold_a vss sg13_hv_nmos w=20u l=2u ng=2 ; 1 uA, weak inversion
XKB  pq    vcn fold_b vss sg13_hv_nmos w=20u l=2u ng=2 ; as XKA

* Cascoded PMOS load, degenerated and self-biased
* The output is on the fold_a side, so eaout rises when in_b exceeds in_a. The output branch
* carries a third of a pair side, because the loads' mismatch adds to the offset in proportion
* to their current.
XRLA vdd  ra   vss rppd w=2u l=923u b=0          ; 120 kOhm, 0.14 V
XRLB vdd  rb   vss rppd w=2u l=923u b=0          ; as XRLA
XLA  la   pl   ra  vdd sg13_hv_pmos w=40u l=20u ng=4 ; 1 uA, 800 um2 for matching
XLB  lb   pl   rb  vdd sg13_hv_pmos w=40u l=20u ng=4 ; as XLA
XQA  eaout pq  la  la  sg13_hv_pmos w=20u l=2u ng=2  ; cascode, own well
XQB  pl   pq   lb  lb  sg13_hv_pmos w=20u l=2u ng=2  ; as XQA
XRQ  pl   pq   vss rppd w=1u l=231u b=0          ; 60 kOhm, small so eaout can fall to vg at 3 times the current

* vmid, replica of the core mirror's gate
XPV  vmid vmid vdd vdd sg13_hv_pmos w=10u l=30u  ; 1 uA, the core mirror's density
XNV  vmid nr   rv  vss sg13_hv_nmos w=40u l=25u ng=4 ; 1 uA, as XNR
XRV  rv   vss  vss rppd w=1u l=577u b=0          ; as XRR

* Control inverters
XICP cn   contest   vdd vdd sg13_hv_pmos w=1u l=0.5u
XICN cn   contest   vss vss sg13_hv_nmos w=0.5u l=0.5u
XIRP rn   int_reset vdd vdd sg13_hv_pmos w=1u l=0.5u
XIRN rn   int_reset vss vss sg13_hv_nmos w=0.5u l=0.5u

* Input switches
XSIA va   vdd  in_a vss sg13_hv_nmos w=2u l=0.5u ; always on, matches the in_b path
XSIB vb   cn   in_b vss sg13_hv_nmos w=2u l=0.5u ; loop closed
XSIC va   contest in_b vss sg13_hv_nmos w=2u l=0.5u ; contest, both inputs on va

* Loop and reset switches
* The loop switch is a transmission gate. Below about 2.3 V vg sits too low for a PMOS alone, and
* the start-up would run with the loop open.
XSL  eaout contest vg  vdd sg13_hv_pmos w=2u l=0.5u ; opens the loop during a contest
XSLN eaout cn    vg  vss sg13_hv_nmos w=2u l=0.5u
XSR  eaout rn   vmid vdd sg13_hv_pmos w=1u l=0.5u ; holds eaout at vmid

.ends error_amp
