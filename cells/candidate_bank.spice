* candidate bank
* Written by cells/candidate_bank.py; edit the script, not this file.
.subckt candidate_bank vdd vss tail in_a in_b fold_a fold_b straight0 straight1 straight2 straight3 straight4 straight5 straight6 straight7 crossed0 crossed1 crossed2 crossed3 crossed4 crossed5 crossed6 crossed7

* Pair 0
XPA0 da0 in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8 ; 144 um2 a side, gm/Id 19 at 3 uA, pair sigma 0.57 mV
XPB0 db0 in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8 ; as XPA0
XSA0 da0 straight0 fold_a vss sg13_hv_nmos w=2u l=0.5u ; switch drop under 3 mV at 3 uA
XSB0 db0 straight0 fold_b vss sg13_hv_nmos w=2u l=0.5u ; as XSA0
XCA0 da0 crossed0 fold_b vss sg13_hv_nmos w=2u l=0.5u ; as XSA0
XCB0 db0 crossed0 fold_a vss sg13_hv_nmos w=2u l=0.5u ; as XSA0

* Pair 1
XPA1 da1 in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XPB1 db1 in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XSA1 da1 straight1 fold_a vss sg13_hv_nmos w=2u l=0.5u
XSB1 db1 straight1 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCA1 da1 crossed1 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCB1 db1 crossed1 fold_a vss sg13_hv_nmos w=2u l=0.5u

* Pair 2
XPA2 da2 in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XPB2 db2 in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XSA2 da2 straight2 fold_a vss sg13_hv_nmos w=2u l=0.5u
XSB2 db2 straight2 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCA2 da2 crossed2 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCB2 db2 crossed2 fold_a vss sg13_hv_nmos w=2u l=0.5u

* Pair 3
XPA3 da3 in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XPB3 db3 in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XSA3 da3 straight3 fold_a vss sg13_hv_nmos w=2u l=0.5u
XSB3 db3 straight3 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCA3 da3 crossed3 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCB3 db3 crossed3 fold_a vss sg13_hv_nmos w=2u l=0.5u

* Pair 4
XPA4 da4 in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XPB4 db4 in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XSA4 da4 straight4 fold_a vss sg13_hv_nmos w=2u l=0.5u
XSB4 db4 straight4 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCA4 da4 crossed4 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCB4 db4 crossed4 fold_a vss sg13_hv_nmos w=2u l=0.5u

* Pair 5
XPA5 da5 in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XPB5 db5 in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XSA5 da5 straight5 fold_a vss sg13_hv_nmos w=2u l=0.5u
XSB5 db5 straight5 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCA5 da5 crossed5 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCB5 db5 crossed5 fold_a vss sg13_hv_nmos w=2u l=0.5u

* Pair 6
XPA6 da6 in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XPB6 db6 in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XSA6 da6 straight6 fold_a vss sg13_hv_nmos w=2u l=0.5u
XSB6 db6 straight6 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCA6 da6 crossed6 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCB6 db6 crossed6 fold_a vss sg13_hv_nmos w=2u l=0.5u

* Pair 7
XPA7 da7 in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XPB7 db7 in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XSA7 da7 straight7 fold_a vss sg13_hv_nmos w=2u l=0.5u
XSB7 db7 straight7 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCA7 da7 crossed7 fold_b vss sg13_hv_nmos w=2u l=0.5u
XCB7 db7 crossed7 fold_a vss sg13_hv_nmos w=2u l=0.5u

.ends candidate_bank
