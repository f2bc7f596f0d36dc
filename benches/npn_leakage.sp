substrate current of the npn13G2 arrays
* Each array carries its diode current from an ideal source, with the units' substrate terminals
* on a source of their own, so that the substrate current of each array can be read. The current
* flows from the collectors into the substrate and out through Vsa and Vsq.

.param idiode = 2.8u

* Sixteen and 256 units with the substrate as a port
.subckt npn_unit16 c b e s
XQ1 c b e s npn13G2 Nx=1 selft=0
XQ2 c b e s npn13G2 Nx=1 selft=0
XQ3 c b e s npn13G2 Nx=1 selft=0
XQ4 c b e s npn13G2 Nx=1 selft=0
XQ5 c b e s npn13G2 Nx=1 selft=0
XQ6 c b e s npn13G2 Nx=1 selft=0
XQ7 c b e s npn13G2 Nx=1 selft=0
XQ8 c b e s npn13G2 Nx=1 selft=0
XQ9 c b e s npn13G2 Nx=1 selft=0
XQ10 c b e s npn13G2 Nx=1 selft=0
XQ11 c b e s npn13G2 Nx=1 selft=0
XQ12 c b e s npn13G2 Nx=1 selft=0
XQ13 c b e s npn13G2 Nx=1 selft=0
XQ14 c b e s npn13G2 Nx=1 selft=0
XQ15 c b e s npn13G2 Nx=1 selft=0
XQ16 c b e s npn13G2 Nx=1 selft=0
.ends npn_unit16

.subckt npn_unit256 c b e s
XG1 c b e s npn_unit16
XG2 c b e s npn_unit16
XG3 c b e s npn_unit16
XG4 c b e s npn_unit16
XG5 c b e s npn_unit16
XG6 c b e s npn_unit16
XG7 c b e s npn_unit16
XG8 c b e s npn_unit16
XG9 c b e s npn_unit16
XG10 c b e s npn_unit16
XG11 c b e s npn_unit16
XG12 c b e s npn_unit16
XG13 c b e s npn_unit16
XG14 c b e s npn_unit16
XG15 c b e s npn_unit16
XG16 c b e s npn_unit16
.ends npn_unit256

* 1x and 8x arrays at the core's diode current
X1X va va 0 sa npn_unit256
X8X1 vq vq 0 sq npn_unit256
X8X2 vq vq 0 sq npn_unit256
X8X3 vq vq 0 sq npn_unit256
X8X4 vq vq 0 sq npn_unit256
X8X5 vq vq 0 sq npn_unit256
X8X6 vq vq 0 sq npn_unit256
X8X7 vq vq 0 sq npn_unit256
X8X8 vq vq 0 sq npn_unit256
Ia 0 va {idiode}
Iq 0 vq {idiode}
Vsa sa 0 0
Vsq sq 0 0

* The corner's supply, which the arrays alone do not need
Vsupply vdd 0 {vdd}
Rsupply vdd 0 1meg

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
dc temp 27 105 13
let sub_1x_na = 1e9 * i(vsa)
let sub_8x_na = 1e9 * i(vsq)
let share_1x_pct = 100 * sub_1x_na / 2800
let share_8x_pct = 100 * sub_8x_na / 2800
print sub_1x_na sub_8x_na share_1x_pct share_8x_pct
let last = length(sub_8x_na) - 1
let hot_1x = sub_1x_na[last]
let hot_8x = sub_8x_na[last]
echo "substrate_1x_na = $&hot_1x"
echo "substrate_8x_na = $&hot_8x"
.endc
.end
