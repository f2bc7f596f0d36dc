* Banba core
.subckt banba_core vdd vss va vb vg vcas vbg

* Loop branches, cascoded mirror
* Long, wide mirror devices keep the output branch within 0.08% (1 sigma) of the loop branches.
XMA  ma  vg   vdd vdd sg13_hv_pmos w=60u l=30u ng=4 ; 6 uA at Vov near 0.3 V, 1800 um2 for matching
XMB  mb  vg   vdd vdd sg13_hv_pmos w=60u l=30u ng=4 ; as XMA
XMO  mo  vg   vdd vdd sg13_hv_pmos w=60u l=30u ng=4 ; as XMA
XCA  va  vcas ma  ma  sg13_hv_pmos w=20u l=2u ng=2  ; cascode, own well so Vth has no body effect
XCB  vb  vcas mb  mb  sg13_hv_pmos w=20u l=2u ng=2  ; as XCA
XCO  vbg vcas mo  mo  sg13_hv_pmos w=20u l=2u ng=2  ; as XCA

* CTAT resistors R1, 172 kOhm
XR1A va vss vss rppd w=2u l=1330.56u b=0 ; VBE / R1 is 53% of the branch current at 27 C, drawn as 99 strips of 13.44 um
XR1B vb vss vss rppd w=2u l=1330.56u b=0 ; as XR1A

* PTAT resistor R0, 19.1 kOhm
XR0  vb vq  vss rppd w=2u l=147.84u b=0 ; VT ln 8 / R0, R1/R0 = 9.0 centres the curve with the 8x leakage, 11 strips

* Output resistor R3, 99.0 kOhm
XR3  vbg vss vss rppd w=2u l=766.08u b=0 ; 600 mV at 6.04 uA, 57 strips

* Diodes, 256 and 2048 unit npn13G2
X1X  va va vss npn_block256
X8X1 vq vq vss npn_block256
X8X2 vq vq vss npn_block256
X8X3 vq vq vss npn_block256
X8X4 vq vq vss npn_block256
X8X5 vq vq vss npn_block256
X8X6 vq vq vss npn_block256
X8X7 vq vq vss npn_block256
X8X8 vq vq vss npn_block256

.ends banba_core

* 256 units: sixteen groups of sixteen
.subckt npn_block256 c b e
XG1  c b e npn_group16
XG2  c b e npn_group16
XG3  c b e npn_group16
XG4  c b e npn_group16
XG5  c b e npn_group16
XG6  c b e npn_group16
XG7  c b e npn_group16
XG8  c b e npn_group16
XG9  c b e npn_group16
XG10 c b e npn_group16
XG11 c b e npn_group16
XG12 c b e npn_group16
XG13 c b e npn_group16
XG14 c b e npn_group16
XG15 c b e npn_group16
XG16 c b e npn_group16
.ends npn_block256

* Sixteen unit npn13G2
* Each unit carries about 10 nA, so it heats by far less than a millikelvin. selft=0 because the
* model's self-heating stalls a supply ramp that starts every unit at zero current.
.subckt npn_group16 c b e
XQ1  c b e e npn13G2 Nx=1 selft=0
XQ2  c b e e npn13G2 Nx=1 selft=0
XQ3  c b e e npn13G2 Nx=1 selft=0
XQ4  c b e e npn13G2 Nx=1 selft=0
XQ5  c b e e npn13G2 Nx=1 selft=0
XQ6  c b e e npn13G2 Nx=1 selft=0
XQ7  c b e e npn13G2 Nx=1 selft=0
XQ8  c b e e npn13G2 Nx=1 selft=0
XQ9  c b e e npn13G2 Nx=1 selft=0
XQ10 c b e e npn13G2 Nx=1 selft=0
XQ11 c b e e npn13G2 Nx=1 selft=0
XQ12 c b e e npn13G2 Nx=1 selft=0
XQ13 c b e e npn13G2 Nx=1 selft=0
XQ14 c b e e npn13G2 Nx=1 selft=0
XQ15 c b e e npn13G2 Nx=1 selft=0
XQ16 c b e e npn13G2 Nx=1 selft=0
.ends npn_group16
