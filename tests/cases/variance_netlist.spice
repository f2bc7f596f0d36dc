* A small netlist with the reference's cells, for the variance split
.subckt unit c b e
XQ1 c b e e npn13G2 nx=1 selft=0
.ends unit

.subckt banba_core vdd vss va vb vg vcas vbg
XMA ma vg vdd vdd sg13_hv_pmos w=60u l=30u ng=4
XR1A va vss vss rppd w=2u l=1327u b=0
X1X va va vss unit
XCWA va vss cparasitic c=150f
.ends banba_core

.subckt core_support vdd vss va vbg vg vcas ib_ea ib_buf ib_cmp core_ok
XNE ib_ea nref vss vss sg13_hv_nmos w=8u l=10u
XCL1 vdd vg cap_cmim w=64u l=64u
.ends core_support

.subckt error_amp vdd vss va vb vg ib tail in_a in_b fold_a fold_b contest int_reset eaout vmid
XSA fold_a nr sa vss sg13_hv_nmos
+ w=160u l=25u ng=16 mm_ok=1
XRSA sa vss vss rppd w=4u l=577u b=0 ; 37.5 kOhm
.ends error_amp

.subckt candidate_bank vdd vss tail in_a in_b fold_a fold_b straight0 crossed0
XPA0 da0 in_a tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XPB0 db0 in_b tail tail sg13_hv_pmos w=96u l=1.5u ng=8
XSA0 da0 straight0 fold_a vss sg13_hv_nmos w=2u l=0.5u
.ends candidate_bank

.subckt output_buffer vdd vss vbg vref ib
XM1 a vbg t vss sg13_hv_pmos w=10u l=2u
.ends output_buffer
