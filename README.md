# Piesel

Piesel is a 600 mV low-impedance sub-bandgap voltage reference for a 3.3 V microcontroller on IHP
SG13G2. It holds VREF within ±2% from −40 to 105 °C with no production trim, and it drives the
microcontroller's ADC, DAC and comparators with up to 2 mA. A current-mode (Banba) core makes the
600 mV and a two-stage buffer with a PMOS pass device drives the pin. At power-on the Survivor
selection runs seven contests between eight nominally equal PMOS input pairs of the core's error
amplifier, and the pair with the smallest offset stays in the loop. The technique follows
*A Low-Impedance, Sub-Bandgap 0.6 um CMOS Reference with 0.84% Trimless 3-sigma Accuracy and
-30dB Worst-Case PSRR up to 50MHz* (Gupta and Rincon-Mora), Section III.

Every analog device is a kit device (sg13_hv MOS, npn13G2, rppd, rhigh, cap_cmim), written as
hand-written SPICE in cells/, one block a file. The selection logic is SystemVerilog in rtl/ and
runs inside the benches through d_cosim and Verilator.

## Block diagram

```
 vdd 2.7-3.6 V                                                  vref 0-2 mA, 50 pF
   |                                                               ^
 +--------------+  vbg 600 mV +---------------+                    |
 | banba_core   |------------>| output_buffer |--------------------+
 | mirror, 1x/  |             +---------------+
 | 8x npn, R    |  va, vb  +-----------+  tail, fold_a/b  +----------------+
 | core_support |--------->| error_amp |<---------------->| candidate_bank |
 | start-up,bias|<---------| folded    |  in_a, in_b      | 8 PMOS pairs,  |
 +--------------+    vg    | cascode   |----------------->| drain switches |
     | core_ok             +-----------+                  +----------------+
     |                          | eaout, vmid                    ^ straight[7:0]
     |                          v                                | crossed[7:0]
     |               +---------------------+  decision  +----------------+
     |               | survivor_comparator |----------->| level_shifters |<--> survivor_ctrl
     |               | preamp, latch       |<-----------| 1.2 V <-> 3.3 V|     (rtl/, 1.2 V)
     |               +---------------------+  strobe,on +----------------+       ^ clk, rst_n
     +------------------------------------------------------------^
```

## Results

Every figure below is from the schematic: transistors with estimated junction areas, nominal
devices unless said. The three drawn blocks are simulated extracted only in their own sign-offs
and in one tempco run of the whole reference (see Layout), so the extracted column holds that
run alone. Each figure is from the sign-off run of `.ci/run` on a clean clone of commit a7f9ffc
(`signoff run signoff/piesel.toml`, its run folders under build/signoff/piesel/spec/BENCH/CORNER),
unless the row names another run.

| Row (specification) | Limit | typ | slow | fast | Extracted, typ | Bench |
|---|---|---|---|---|---|---|
| VREF after power-up and selection | 588 to 612 mV | 599.68 mV, pair 2 | 601.70 mV, pair 2 | 597.31 mV, pair 2 | | powerup |
| Power-on to VREF within 1%, selection included | ≤ 400 us | 303.0 us | 321.0 us | 303.0 us | | powerup |
| Supply current after selection, no load | ≤ 120 uA | 101.5 uA | | | | powerup |
| Largest VREF step after the last contest | | 0.67 mV | 0.55 mV | 0.72 mV | | powerup |
| Box-method temperature coefficient, −40 to 105 °C | ≤ 60 ppm/°C | 8.36 | 28.1 | 11.2 | 9.66 | tempco |
| VREF change from 0 to 2 mA | ≤ 4 mV | 0.0034 mV | 0.0033 mV | 0.0124 mV | | load |
| PSRR at 10 kHz, 0 and 2 mA, 50 pF, the worse | ≥ 40 dB | 47.3 dB | 47.5 dB | 47.1 dB | | psrr |
| Buffer phase margin, 0 and 2 mA, 50 pF, the worse | ≥ 45° | 59.4° | 65.5° | 51.7° | | buffer_loop |
| Core loop phase margin | ≥ 45° | 84.8° | 82.9° | 85.6° | | core_loop |
| Output noise at 1 kHz (stretch) | ≤ 500 nV/√Hz | 411 | 372 | 453 | | noise |
| Core settling after a 10 us ramp, +1.6 mV amplifier offset | ≤ 50 us | 30.2 us | 30.4 us | 30.1 us | | core_start |
| Core settling after a 1 ms ramp, +1.6 mV amplifier offset | ≤ 50 us | 0 us | 0 us | 0 us | | core_start |
| The same with −1.6 mV, 10 us and 1 ms ramps (own row) | ≤ 50 us | 29.9 and 0 us | 30.4 and 0 us | 29.7 and 0 us | | core_start |
| Peak of vref during power-up, 10 us and 1 ms ramps (own row) | ≤ 660 mV | 2,647 and 635 mV (missed) | 2,019 and 1,602 mV (missed) | 2,940 and 614 mV (missed) | | core_start |
| Stable states above the start-up's release, −40 and 105 °C, 2.7 and 3.6 V (own row) | exactly 1 | 1 in each of 4 runs | 1 in each of 4 runs | 1 in each of 4 runs | | core_states |
| Supply check trip (own row) | 2.5 to 2.7 V | 2.595 V | 2.605 V | 2.585 V | | supply_check |
| VREF error after selection, 30 dies, mean and 3σ, −40 to 105 °C | ±2.0% | 30 of 30 dies: mean −0.17%, σ 0.37%, −1.27% to +0.93% | 30 of 30 dies: mean +0.60%, σ 0.36%, −0.47% to +1.66% | 30 of 30 dies: mean −0.57%, σ 0.37%, −1.68% to +0.54% | | mismatch |
| Selection loss, mean + 3σ (own row) | ≤ 0.25 mV | 0.065 mV | 0.037 mV | 0.131 mV | | mismatch |
| Survivor choice of seeded dies | match | 2 of 2 match | 2 of 2 match (die 1 at a 20 ns step) | 2 of 2 match | | choice |
| Power-on to VREF within 1% in the seeded dies (own row) | ≤ 400 us | 303.0 us | 322.0 us | 303.0 us | | choice |
| Seeded dies on a 1 ms ramp, rst_n at 5 us: choice, VREF, supply at the first contest (own rows) | match, 588 to 612 mV, ≥ 2.7 V | 2 of 2 match; 600.23 and 598.19 mV; 2.80 and 2.83 V | | | | choice_slow_ramp |

The extracted tempco is from the run of the whole reference on the three extracted blocks that the
Layout section names. A row without a slow or fast figure is stated at typ alone, as the specification gives it. The
buffer's phase margin is the smaller of 0 and 2 mA (102°, 93° and 99° at 2 mA).

Every die of the mismatch set gives a value at each corner, none of them needing the die runner's
last attempt. A state of a die is the last point of a DC sweep that releases pins from starting
values, with the npn13G2 arrays' terminals left free: held at a fixed low voltage by nodesets, a
unit npn13G2 finds no operating point at 105 °C by Newton's method alone, and every state of a
fast die had needed gmin stepping (doc/failures/die-operating-points.rst). The forced pair 0 alone
gives σ 0.50%, 0.48% and 0.55% at typ, slow and fast, so selection takes a quarter to a third off
the spread, and the rest of the error amplifier, taken from the pairs that sat at position B, has
σ 0.054, 0.044 and 0.063 mV against its 0.08 mV line. The choice dies' forced-pair VREF differs from the
DC die's by 0.017 to 0.030 mV, the 10 TOhm shunts of the transient (doc/failures/transient-timestep.rst);
the DC die holds the level shifters' outputs at the rails, the transient simulates them.
On the 1 ms ramp the forced pair is sampled while the supply still rises, which moves VREF by about
0.25 mV, so those dies are checked at their end instead: the chosen pair in DC against the
transient's last 20 us, 0.022 mV apart (doc/failures/slow-ramp-check.rst).

With nominal devices the contests are decided by systematic effects alone, so the chosen pair of
powerup only shows that the sequence runs. The VREF figures of the powerup bench are the mean of
the last 20 us. VREF follows the supply up to the end of the 10 us ramp, before the core is up,
because the buffer is not held off (vref_peak in signoff/pending). A hold on the buffer's own bias,
with followers that wake the error amplifier after a ramp, met the peak on the 10 us ramp at every
corner but made core_ok drop during the contests of fast choice die 2, so it was taken out again
(doc/failures/buffer-hold.rst).

core_ok tells the logic that the core and the supply are ready for the contests. Its current test
compares va with dk, an eighth of the core current through 85 kOhm of rppd above a foot of 1 MOhm of
rppd shunted by npn13G2 at about a fifth of the current density of the core's 1x units. Every
resistor of the test is rppd like the core's own, so the kit's resistor corners move dk and va
together, and the foot's lower density adds a PTAT share to dk − va that holds the trip over
temperature. The test passes at 83.0 to 85.9% of the design current at −40 and 105 °C, 2.7 and
3.6 V, at every corner (core_states). The start-up keeps its rhigh detector, which lets go at 66 to
73% at typ and slow but at 82 to 90% at fast, so there core_ok can rise a little before the
start-up has let go. In the closed loop dk exceeds va by at least 12.0 mV from −40 to 105 °C, and
by at least 10.7 mV on every die of the mismatch set (doc/failures/core-ok-current-test.rst).

![Power-up at typ](doc/powerup_typ.png)

![VREF over temperature](doc/tempco.png)

Both plots are drawn by `python3 -m piesel.plots build/signoff/piesel/spec` from the folders of
the sign-off run of a8bf511 (schematic, nominal devices).

### Run times

The CPU table is written by `python3 -m piesel.cputable build/signoff/piesel` from the sign-off
run of a7f9ffc on this machine's 8 cores (AMD EPYC, one thread a run): ngspice's own total
analysis time of each run, or a die's own note of its CPU time.

| Bench | Runs | CPU s each (mean) | CPU s in all |
|---|---|---|---|
| mismatch | 90 | 93 | 8,360 |
| choice | 6 | 528 | 3,167 |
| core_start | 12 | 177 | 2,130 |
| choice_slow_ramp | 2 | 691 | 1,382 |
| powerup | 3 | 455 | 1,366 |
| tempco | 3 | 219 | 658 |
| core_states | 12 | 39 | 472 |
| psrr | 6 | 36 | 218 |
| buffer_loop | 6 | 32 | 194 |
| noise | 3 | 61 | 182 |
| core_loop | 3 | 52 | 157 |
| supply_check | 3 | 38 | 113 |
| load | 3 | 20 | 59 |
| logic | 1 |  | 0 (1 run without a record) |
| all | 153 | | 18,458 |

A mismatch die used 89 s at typ, 96 s at slow and 93 s at fast on average, with no state of any
die needing the die runner's last attempt. Each of its 29 states builds the circuit again (reset,
about 1.5 s) and runs its release sweep (about 1 s): ngspice evaluates the temperature expressions
of every npn13G2 model card again before each analysis, and a second analysis of a built circuit
costs about 30 s more than the first (doc/failures/die-operating-points.rst). The DC die holds the
level shifters' outputs at the rails in their place, which took a reset from 2.4 to 1.45 s with the
same figures (piesel/die.py, dc_top), and core_start and the AC and DC benches run with KLU, the
slow 1 ms ramp in 285 s of analysis against 1,036 s with Sparse 1.3
(doc/failures/signoff-run-time.rst). Slow choice die 1 stops with a timestep too small at 13.08 us
and runs again at a 20 ns largest step (873 s in all, doc/failures/transient-timestep.rst). The
1 ms ramps of core_start keep their 100 ns largest step: at 1 us and at 200 ns the slow corner's run
stopped at 403 us.

The whole of `.ci/run`, with the drawn blocks' sign-offs beside it, took 46.9 minutes of wall time
and 355 minutes of user CPU time on 8 cores (`/usr/bin/time -v env HOME= bash .ci/run` on a clean
clone of a7f9ffc, from 14:04 to 14:51), against 119.5 minutes and 881 minutes for 41e0c40. Its last
line was SIGNOFF FAIL, for one pending row under which nothing failed (the stretch row
yield_accuracy, which is not measured while its bench is missing, and is listed under yield); every
other miss was on signoff/pending. The own rows' runs start after the specification's, so the
slow-ramp dies, core_start's −1.6 mV runs and core_states made the last minutes.

The same run on a clean clone of 8656d1c, with that row removed, ended SIGNOFF OPEN with every miss
on signoff/pending, in 49.4 minutes of wall time and 348 minutes of user CPU time, with four of this
README's make commands tried from another clone beside it.

## Variance

`make variance` splits the VREF error of seeded dies by device group, each group's mismatch on
alone (doc/variance.rst). At typ and 27 °C, 16 dies, schematic, on commit ad70bdb, with pair 0
forced:

| Group | σ of VREF error | σ of va − vb | Budget σ |
|---|---|---|---|
| npn13G2 array | 0.158% | 0 | 0.23% (at 105 °C) |
| Core resistors | 0.057% | 0 | 0.06% |
| Core mirror | 0.088% | 0 | 0.08% |
| Candidates, pair 0 forced | 0.431% | 0.408 mV | 0.56% before selection |
| Rest of the error amplifier | 0.061% | 0.058 mV | 0.08% (0.08 mV) |
| Output buffer | 0.080% | 0 | 0.05% |
| Core support | 0.000% | 0 | |
| Whole die | 0.543% | 0.445 mV | |

In the amplifier's block run (benches/amp_offset.sp, seeds 1 to 50 at typ, 400 pairs, commit
ad70bdb, schematic) a candidate pair has an offset σ of 0.567 mV against the budget's 0.53 mV, and
the rest of the amplifier 0.046 mV against its 0.08 mV line. Selection then takes the candidates' share down to the
survivor's, which the mismatch set reports as survivor_offset_mv.

## Layout

The drawn core is three blocks, each drawn by a klayout.db script in layout/ that places the
kit's cells and PCells one at a time and draws every route itself. layout/banba_core.py places
the kit's npn13G2 cell and its rppd, pmosHV and ntap1 PCells. layout/candidate_bank.py and
layout/error_amp.py share the helpers of layout/drawing.py: rows of pmosHV and nmosHV fingers
(ng = 1), each group of fingers between two horizontal ntap1 or ptap1 strips that tie its well or
the substrate, banks of unit rppd strips in series, and the routes. Every pin is brought up or
down on a Metal2 stub to its net's Metal3 track beside the row, and every track runs to its net's
Metal4 spine at the left edge, where the ports are labelled. You need KLayout with the kit's
technology (`KLAYOUT_PATH`, which the Makefile sets from `$PDK_ROOT`), and KLayout's Python
module (klayout) for the rule script and its tests.

- `make draw` writes build/layout/banba_core.gds, candidate_bank.gds and error_amp.gds.
- `make extract` draws them and extracts each (`signoff extract`, the quick LVS loop). It writes
  build/layout/banba_core_pex.spice, the netlist that the core's configuration simulates, and
  build/extracted/candidate_bank.spice and error_amp.spice, which their configurations simulate
  as signoff writes them.
- `make blocks` extracts them, signs each off alone and runs the rule script on each. `make test`
  runs it on one core beside the reference's sign-off and prints its log at the end.
- `make layout` extracts them, signs each off alone (`signoff run signoff/BLOCK.toml`), runs the
  project's own rule script layout/rules.py on each, and runs the reference's tempco bench at
  typ on the extracted blocks and on the schematics, printing vbg at 27 °C and the tempco of
  each. The reference simulates a block's extracted netlist only where `LAYOUT_CONFIG` gives it
  its layout key, and the target says which blocks it leaves schematic.
- `make picture` redraws doc/layout_banba_core.png, doc/layout_candidate_bank.png and
  doc/layout_error_amp.png.

The candidate bank and the error amplifier have lost their estimated wire loads, as the core
has, so the schematic runs of signoff/piesel.toml simulate all three without them until the
reference takes their layout keys.

### Banba core

![Banba core layout](doc/layout_banba_core.png)

The 2,304 npn13G2 units and a ring of 196 shorted dummies form a 50 by 50 array at 6.7 by
7.11 um. Each group of three by three has its 1x unit (va) at the centre and eight 8x units (vq)
around it. The emitters go to vss by column on Metal2, and each unit's collector and base are
strapped on Metal1 and brought to its row's Metal3 track. Each unit's substrate ring is contacted
and tied to its emitter strip. Below the array, R0, R1A, R1B and R3 are 266 rppd strips of one
size (w = 2 um, l = 13.44 um) in two banks of 135 and 131, linked in series on Metal3. Each
resistor is split over both banks, the upper one taking the odd strip, and its two halves are
joined by a middle net on a Metal4 spine at the right edge. In each bank the strips are
interleaved evenly with a dummy at each end, and the lower bank runs in the reverse order, so
every resistor's centroid lies near the centre of the pair of banks. The mirror is two rows and
the cascodes one row of D A B O O B A D fingers, every cascode in a well of its own tied to its
source. The ports are labelled on Metal4 spines at the left edge.

Every schematic length is exactly its strips, so the counts set the ratios: R1/R0 = 9 and
R3/R0 = 57/11 = 5.1818.

| Resistor | l, schematic and drawn | Strips, upper and lower bank | typ, schematic |
|---|---|---|---|
| R0 | 147.84 um | 11 (6 and 5) | 19.14 kΩ |
| R1A, R1B | 1330.56 um | 99 (50 and 49) | 171.98 kΩ |
| R3 | 766.08 um | 57 (29 and 28) | 99.03 kΩ |

Each strip keeps its own two heads, so a chain of strips reads above the schematic's single
resistor of the same length. One strip is 1771.8 Ω at typ, so the chains are R0 +1.83%, R1
+1.99% and R3 +1.98% above the values in the table, and the extracted R1/R0 is 9.000 against
8.985 on the schematic, R3/R0 5.182 against 5.174. The resistances are from an operating point
of one rppd of each length, and of one strip, at typ.

The simulated netlist is Magic's less the shorted dummies, with every unit at selft=0 as in the
schematic (doc/failures/extracted-npn-dummies.rst). Every strip stays an rppd of its own, with its
own contacts.

| Check (`signoff run signoff/banba_core.toml -j 2`) | Result | Time |
|---|---|---|
| Size | 410.1 um by 517.6 um, banba_core.area_um2 = 2.1229e5 | |
| DRC, the kit's decks | 0 errors | 30 s |
| LVS | match, 2314 devices and 7 ports | 119 s |
| Extraction (capacitance) | done, 7952 fF | 119 s |
| core_vbg, extracted: typ, slow, fast | 599.74, 601.67, 597.46 mV (588 to 612) | 171 s |
| core_vbg, schematic: typ, slow, fast | 599.63, 601.61, 597.29 mV | |
| layout_npn_unit fault | caught by LVS | 125 s |
| The whole run | SIGNOFF PASS | 4 min 56 s |
| layout/rules.py | 0 violations of LU.b and the wide-metal rules | 1 s |

The core_alone bench closes the core's loop with an ideal amplifier and takes the cascode bias
from core_support's own diode pair on an ideal sink. Its extracted figures are from the run of
`signoff run signoff/banba_core.toml` on this branch, and the schematic ones from `signoff sim
signoff/banba_core.toml core_alone --schematic` at each corner.

### Candidate bank

![Candidate bank layout](doc/layout_candidate_bank.png)

The 128 fingers of the eight pairs (w = 12 um, l = 1.5 um, eight a side) form one row in one
NWell on tail, with a dummy at each end. Each pair's sixteen fingers run A B B A A B B A A B B A
A B B A, so both devices of a pair share one centroid, and the pairs stand side by side. The 32
drain switches stand in a row below, pads up, each under the gate of one of its pair's fingers,
and share the pairs' track zone: tail, the pair's own da and db tracks, fold_a, fold_b and vss.
The sixteen switch lines come out below. vdd is a port of the bank that no device uses, and it
is a labelled spine of its own.

| Check (`signoff run signoff/candidate_bank.toml -j 2`) | Result | Time |
|---|---|---|
| Size | 493.2 um by 65.4 um, candidate_bank.area_um2 = 32252 | |
| DRC, the kit's decks | 0 errors | 12 s |
| LVS | match | 3 s |
| Extraction (capacitance) | done | 3 s |
| bank_gm_id, extracted, typ | 19.31 /V (at least 18) | 9 s |
| The whole run | SIGNOFF PASS | 13 s |
| layout/rules.py | 0 violations of LU.b and the wide-metal rules | 1 s |

The bank_alone bench runs the bank on an ideal 6 uA tail with its inputs at a scaled copy of the
core's va and its folds held at 0.4 V. It switches each pair in straight, then crossed, and
prints each pair's gm/Id at 3 uA a side and whether the crossed switches reverse the
transconductance within 1% (crossed_ok). The row holds the smallest gm/Id of the eight pairs to
18/V at typ only, because gm/Id in weak inversion falls as 1/T.

| bank_alone | typ | slow | fast |
|---|---|---|---|
| gm_id_min, extracted and schematic (/V) | 19.31 | 23.38 | 15.80 |
| crossed_ok, extracted and schematic | 1 | 1 | 1 |

### Error amplifier

![Error amplifier layout](doc/layout_error_amp.png)

The load resistors XRLA and XRLB are the top bank (96 strips, w = 2 um), above the PMOS rows:
the loads XLA and XLB as D A B B A A B B A D fingers (w = 10 um, l = 20 um) with the vmid replica
XPV and the bias mirror beside them, then the load cascodes XQA and XQB as A B B A, each in a
well of its own on its source, with the PMOS switches and inverters beside them. Below are the
NMOS rows: the folding cascodes XKA and XKB as D A B B A D with the NMOS switches and inverters,
the folding sinks XSA and XSB in two rows of sixteen fingers (w = 10 um, l = 25 um) in common
centroid, A B B A on the first row and B A A B on the second, and the sink replica XNR with the
vmid sink XNV interleaved and the cascode diode XNC beside them. The sink resistors XRSA and XRSB
(60 strips, w = 4 um) and the small resistors XRR, XRV, XRC and XRQ (116 strips, w = 1 um) are
the two banks at the bottom. Two resistors of one size are interleaved A B B A, the four small
ones evenly, and every bank has a dummy strip at each end.

Every strip is l = 19.23 um, and every schematic length is a whole number of strips within
0.1%, so no value needs to change for LVS.

| Resistor | Schematic l | Strips | Drawn l | Drawn against schematic |
|---|---|---|---|---|
| XRLA, XRLB | 923 um (w = 2 um) | 48 | 923.04 um | +0.00% |
| XRSA, XRSB | 577 um (w = 4 um) | 30 | 576.90 um | −0.02% |
| XRR, XRV | 577 um (w = 1 um) | 30 | 576.90 um | −0.02% |
| XRC | 846 um (w = 1 um) | 44 | 846.12 um | +0.01% |
| XRQ | 231 um (w = 1 um) | 12 | 230.76 um | −0.10% |

Each strip keeps its own two heads, so a chain of strips reads 1.2 to 1.4% above the schematic's
single resistor of the same length (an operating point of each chain against that resistor, the
kit's typical rppd model: XRQ +1.19%, XRSA +1.34%, XRR +1.35%, XRLA +1.38%, XRC +1.40%). The
ratios hold, but every drop in the amplifier grows by about 1.35%. To simulate what is drawn, the
schematic should write each resistor as its strips in series.

| Check (`signoff run signoff/error_amp.toml -j 2`) | Result | Time |
|---|---|---|
| Size | 581.0 um by 344.3 um, error_amp.area_um2 = 2.0003e5 | |
| DRC, the kit's decks | 0 errors | 134 s |
| LVS | match | 4 s |
| Extraction (capacitance) | done | 4 s |
| amp_gain, extracted: typ, slow, fast | 104.00, 111.21, 89.67 dB (at least 80) | 243 s |
| The whole run | SIGNOFF PASS | 4 min 4 s |
| layout/rules.py | 0 violations of LU.b and the wide-metal rules | 1 s |

The amp_alone bench runs the amplifier with a pair of the candidates' size in the deck, ib from
an ideal sink, va from a scaled copy of the core's 1x node and eaout held at the gate of a copy of
the core mirror, every bias k times its design value. It sweeps k from 1 up to 3 and down to 0.2
(doc/failures/extracted-amp-sweep.rst) and prints the transconductance at the design current,
the smallest transconductance over k times the design value's (gm_ratio_min) and the DC gain at
the design current, from the output conductance with eaout moved 10 mV each way. The row holds
the gain to 80 dB, which keeps a 0.3 V move of vg under 0.03 mV at the input.

| amp_alone | typ | slow | fast |
|---|---|---|---|
| gain_db, extracted | 104.00 | 111.21 | 89.67 |
| gain_db, schematic | 103.94 | 111.20 | 89.61 |
| amp_gm_us, extracted and schematic | 57.54 | 69.56 | 47.15 |
| gm_ratio_min, extracted | 0.757 | 0.689 | 0.767 |
| gm_ratio_min, schematic | 0.757 | 0.703 | 0.768 |

gm_ratio_min at slow is below the 0.75 that doc/failures/ea-current-range.rst gives for every
corner, on the schematic as well (benches/amp_range.sp gives 0.7027 at slow on this commit). It
is set at three times the current, where the sinks keep 0.10 V of saturation margin, and the
strips' heads take more of it.

The extracted figures are from the sign-off runs named in each table, the bank's at slow and fast
from `signoff sim signoff/candidate_bank.toml bank_alone --corner typ,slow,fast -j 1`, and the
schematic ones from the same command for each block with `--schematic`.

### Whole reference on the extracted blocks

The reference simulates the three drawn blocks from a copy of signoff/piesel.toml that gives each
its layout key, banba_core also its extracted netlist (build/layout/banba_core_pex.spice), and
sets `itl1=500` beside the project's options (doc/failures/extracted-core-operating-point.rst).
`make layout LAYOUT_CONFIG=COPY` then runs the tempco bench at typ on the extracted blocks and on
the schematics.

| tempco at typ | Extracted blocks | Schematic |
|---|---|---|
| vbg at 27 °C | 599.76 mV | 599.66 mV |
| Box-method tempco | 9.66 ppm/°C | 8.36 ppm/°C |
| VREF, lowest and highest | 599.26 and 600.10 mV | 599.21 and 599.94 mV |

The extracted run is `signoff sim COPY tempco --corner typ` on commit e261713 (capacitance only),
the schematic one the tempco run at typ of the sign-off run of e261713. The extracted run took 11
minutes against about 5 for the schematic on the same loaded machine, so signoff/piesel.toml
keeps the schematics until the sign-off run has room for it, and every other figure of this
README is from the schematic.

## Ports

The analog top is `piesel` in cells/piesel.spice. The benches attach the logic `survivor_ctrl`
to its 1.2 V control ports.

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | 2.7 to 3.6 V | Analog supply |
| vdd_logic | supply | 1.2 V | Supply of the logic and of the level shifters' inputs |
| vss | ground | | Ground |
| vref | output | vdd | The 600 mV reference, 0 to 2 mA, up to 50 pF |
| ctl0 to ctl7 | input | vdd_logic | straight[7:0]: pair n's straight switches; line 0 enters inverted |
| ctl8 to ctl15 | input | vdd_logic | crossed[7:0]: pair n's crossed switches |
| ctl16 | input | vdd_logic | contest: opens the loop and puts both amplifier inputs on va |
| ctl17 | input | vdd_logic | int_reset: holds eaout at vmid |
| ctl18 | input | vdd_logic | strobe: fires the comparator's latch |
| ctl19 | input | vdd_logic | cmp_on: powers the comparator |
| cmp | output | vdd_logic | The comparator's decision, high when eaout ends above vmid |
| core_ok_lv | output | vdd_logic | The core current and the supply are high enough for the contests |

| survivor_ctrl port | Direction | Description |
|---|---|---|
| clk | input | 1 MHz clock |
| rst_n | input | Asynchronous reset, active low |
| cmp, core_ok | input | From the analog top; core_ok is synchronised in two flops |
| straight[7:0], crossed[7:0], contest, int_reset, strobe, cmp_on | output | To ctl0 to ctl19 |
| ready | output | High after the survivor is in the loop and the final settle |
| survivor[2:0] | output | The chosen pair |

Every control line is low in its safe state, which is pair 0 straight in a closed loop with the
comparator off. The up-shifters hold their outputs low while vdd_logic is absent.

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Verilator code model
generator, Icarus Verilog, Verilator and the `signoff` command. Then run the two set-up commands:

```
python3 -m pip install numpy scipy pytest matplotlib
make cosim
```

`make test` runs the Python tests and the whole sign-off, with the drawn blocks' own sign-offs
beside it. `make sim CORNER=typ` powers up the
whole reference at transistor level and prints VREF, the chosen pair and the start-up time; add
`SEED=n` for a seeded die. `make mc SEED=7` prints the VREF error of the first die drawn with
signoff's `--seed 7`, with the first pair forced and after selection. `make variance` splits the
VREF error and the input offset of seeded dies by device group (doc/variance.rst), and
`make nodesets` writes the benches' nodesets from a load sweep at each corner. `make blocks` draws the
Banba core, the candidate bank and the error amplifier and signs each off alone, and `make layout`
also runs the reference's tempco bench on them (see Layout). `make model`, `make yield` and `make datasheet` are not built
yet and stop with a message.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It
runs the benches of signoff/piesel.toml at the typical, slow and fast corners, with a fixed-seed
mismatch set, and holds each figure to the specification's limits in
signoff/piesel.limits.toml. Its last line alone says whether the design is signed off, and only
SIGNOFF PASS is. Until every part is built, the open items stand in signoff/pending, and the last
line reads SIGNOFF OPEN.

