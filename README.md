# native_telemetry_adc

native_telemetry_adc is a 10-bit differential SAR ADC hard block in IHP SG13G2 for a processor's
on-die telemetry. It converts supply-droop sensors at 2 MS/s from a 28 MHz clock, and a pin
selects a 0.5 MS/s mode from a 7 MHz clock with a quieter comparator for thermal sensors. Each
conversion takes fourteen clocks. The input spans ±1.0 V differential around 0.5 V against a
1.0 V reference, and the output is offset binary. Offset and gain are not trimmed.

The capacitor DAC samples on its top plates and switches with the spread-second-capacitor
sequence, so the first decision costs no energy and the MSB capacitors never touch VCM.
Merged-capacitor switching resolves the last eight bits. Every analog block is a hand-written
ngspice subcircuit on sg13_lv MOS, cap_cmim and rppd, and the controller is synthesisable
SystemVerilog. The whole-circuit benches run it inside ngspice through d_cosim and Verilator,
and the power benches hold its routed gates from the kit's stock OpenROAD flow as kit-cell
SPICE with their wire loads. Every analog block (the capacitor array, the bootstrapped switch,
the comparator, the bit drivers and the VCM divider) is drawn, each by a short script in
`layout/`, and every bench that holds one of them simulates its extraction. The nets between
the blocks are still estimates, sized from a placement of the drawn blocks.

VCM, the level to which the bottom plates return, comes from an rppd divider tapped at 3/8 VREF
rather than at VREF/2. The second step returns about 3 pC to VCM's 22.5 pF at every
conversion and lifts it by some 0.14 V, so the tap below VREF/2 brings VCM back near VREF/2 by
the following decisions, and each decision's common mode stays within 30 mV of D9's. The
comparator's offset moves with its common mode, and the model takes each decision's offset at
that decision's common mode.

```
 vinp ─[bootstrap_switch]─┬─ topp ──────────────┐
                          │ cdac_array (P, N)   │ comparator ── NAND2 latch ──┐
 vinn ─[bootstrap_switch]─┼─ topn ──────────────┘   ▲ clkc, slow_cmp          │ cmp_p, cmp_n
                          │        ▲ 2 x 10 bottom plates                     ▼
                   dac_driver x2 ◄─┴───── msb/up/dn (kit buffers) ──── sar_ctrl (d_cosim)
                          ▲ vref, vcm                                   ▲ clk, rst_n, slow
 vref ─[vcm_divider: rppd divider, VCM and VREF decoupling]             └─► dout[9:0], valid
```

## Results

Figures from the CI run of 2026-12-25 on a clean clone of commit 4954f15 (`bash .ci/run` with an
empty HOME, which runs `signoff run` on all six configurations). Every configuration ends in
SIGNOFF PASS: `signoff/adc.toml` with all 68 rows met and its nine planted faults caught, and
`signoff/cdac_array.toml`, `signoff/bootstrap_switch.toml`, `signoff/comparator.toml`,
`signoff/dac_driver.toml` and `signoff/vcm_divider.toml` each with DRC, LVS, extraction and its
row, the array, the comparator and the drivers with their planted LVS faults. The
whole-circuit and block benches hold all five analog blocks as their Magic extractions
(capacitance only), with the nets between the blocks estimated from their placement. The
controller runs in d_cosim in the whole-circuit benches and as its routed kit cells, with the
flow's wire loads, in the power benches. The model takes its parameters from block runs at the
same corner. The datasheet, `doc/datasheet.rst`, gives the same figures per corner and mode with
its curves. signoff marks a row "met on the schematic" while any cell a bench holds has no
layout, which here means the kit's standard cells at the logic boundary.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| DC error, fast mode, eight inputs (dc_error) | ±5 LSB | -3 to +3 | -2 to +2 | -4 to +4 | transistors, extracted blocks |
| DC error, slow mode, eight inputs (slow_mode_tt) | ±5 LSB | -3 to +3 | | | transistors, extracted blocks |
| Model code minus transistor code, eight inputs (model_agreement) | ±2 LSB | -1 to +1 | -1 to +1 | -1 to +1 | model and transistors |
| SNDR, fast mode, -0.5 dBFS in bin 1531 of 4096, worst of 10 seeds | ≥ 54 dB | 59.97 | 60.27 | 59.41 | model |
| SNDR, slow mode (stretch) | ≥ 59 dB | 60.47 | 60.59 | 60.11 | model |
| DNL, worst of 100 seeds, both modes, each decision's offset at its common mode | ≤ 0.8 LSB | 0.324 | 0.366 | 0.327 | model, extracted array and comparator |
| Missing codes, 100 seeds | 0 | 0 | 0 | 0 | model, extracted array |
| Comparator decision at 1 mV, slow mode, -40 and 125 C | ≤ 8 ns | 2.37, 2.74 | 3.32, 3.46 | 1.77, 2.23 | extracted comparator |
| Second-step DAC settling to 0.5 LSB | ≤ 15 ns | 5.91 | 5.77 | 5.05 | extracted array and drivers |
| Power, fast mode, with the routed controller | ≤ 300 µW | 113.8 | | | transistors |
| Power, slow mode, with the routed controller (stretch) | ≤ 90 µW | 50.0 | | | transistors |
| Controller against the model, every code in both modes | 0 failures, ≥ 2048 codes | 0, 2048 | | | cocotb on Icarus |
| Unknown controller outputs after reset | 0 | 0 | | | Icarus |
| Routed controller: violations, setup slack (slow), hold slack (fast), derate read back | 0, ≥ 0, ≥ 0, ≥ 5 % | 0, 0.578 ns, 0.126 ns, 5.00 % | | | stock OpenROAD flow |

The second-step row of the specification names the extracted array with schematic drivers;
the drivers are now drawn, so it is shown with both extracted.

Rows of the project's own, from the design review and the budgets:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Each decision's common mode (D8 to D0) from D9's, the furthest, fast mode, every code | ±30 mV | +15.8 to +15.9 | +17.5 to +17.6 | +13.7 to +13.9 |
| The same, slow mode (codes as the slow-mode rows, code 768 at ss_cold) | ±30 mV | -15.2 to -15.0 | -13.2 | -17.5 |
| Model's D8 common mode minus the transistors', every code | ±10 mV | -1.7 to -1.5 | -1.6 to -1.5 | -0.4 to +0.1 |
| No valid in the first conversion after reset; clock of the first valid | 0; 27 | 0; 27 | 0; 27 | 0; 27 |
| Whole top-plate load per side in hold (array, straps, switch, comparator) | ≤ 27 fF | 24.12 | 24.15 | 23.99 |
| Array alone, Cp + 2 Cx (cdac_array configuration) | ≤ 6.5 fF | 5.89 | 5.89 | 5.89 |
| Switch alone at the top plate in hold (bootstrap_switch configuration, and in adc.toml) | ≤ 8 fF | 7.62, 7.62 | 7.84, 7.72 | 7.74, 7.57 |
| Comparator alone on each top plate in reset | ≤ 10 fF | 9.43 | 9.33 | 9.63 |
| Comparator decision at 1 mV, slow mode, -40 and 125 C (comparator configuration) | ≤ 8 ns | 2.36, 2.73 | 3.31, 3.44 | 1.76, 2.22 |
| Load the model sums from its parts, minus the assembled top plate's | ±1 fF | -0.177 | -0.116 | 0.000 |
| DC error at code 1016 (the planted strap fault's row) | ±5 LSB | +3 | | |
| VCM's peak from the second step on, every code | ≤ 0.65 V | 0.538 to 0.539 | 0.539 | 0.538 |
| Drivers' VREF charge over a conversion against the switching-energy routine, every code | ±10 % | +2.8 to +3.5 | +2.6 to +3.1 | +3.0 to +4.3 |
| Drivers' VCM charge, the same | ±10 % | +6.1 | +4.9 to +5.0 | -2.5 to -1.4 |
| DNL of the nominal extracted array (the planted count slip's row) | ≤ 0.8 LSB | 0.108 | 0.124 | 0.119 |
| Comparator offset sigma over 30 seeds, fast and slow mode | ≤ 6 mV | 4.36, 4.17 | 4.11, 3.97 | 4.91, 4.69 |
| Comparator offset mean over 30 seeds, fast and slow mode | ±6 mV | -0.42, -0.44 | -0.36, -0.37 | -0.57, -0.58 |
| Code change with the controller clock 0.5 ns late | 0 LSB | | 0 | 0 |
| First valid conversion after start-up from empty capacitors, 1 us reset | ±5 LSB | | +1 | +2 |
| DC error, slow mode, codes 7 and 1016 | ±5 LSB | | | -4, +4 |
| Hold droop over one clock, worst of the plate at 0, 0.5 and 1.0 V, fast and slow | ≤ 0.98 mV | | | 0.033, 0.151 |
| Switch stress with SWSOA, largest pair apart from the boosted node | ≤ 1.6 V | | 1.546 at 1.32 V | 1.484 |
| Switch gate pull-down (Moffc, Mi2n, Mq), drain to source while each conducts | ≤ 1.6 V | | 1.529 at 1.32 V | 1.392 |
| Switch pair on-resistance, 0 to 1.0 V | ≤ 200 Ω | 129 | 187 | 122 |
| Slow over fast slope ratio, against the capacitance ratio | 0.8 to 1.25 | | 0.961 | 0.961 |
| Slow-mode capacitance on a first-stage output | 62 to 88 fF | | 79.2 | 64.7 |
| Comparator decision at 0.45 V common mode, slow mode, -40 and 125 C | ≤ 8 ns | 3.44, 3.38 | 5.28, 4.37 | 2.42, 2.69 |
| Comparator noise estimate from .noise, fast and slow | ≤ 0.6, ≤ 0.3 mV | 0.269, 0.167 | 0.221, 0.133 | 0.337, 0.218 |
| Drivers alone into the extracted array, second step to 1 mV, VCM at 0.35 and 0.65 V (the same in dac_driver.toml) | ≤ 10 ns | 5.89, 5.46 | 6.62, 6.55 | 4.88, 4.61 |
| VCM Thevenin resistance (the same in vcm_divider.toml) | ≤ 10 kΩ | 8.91 | 9.70 | 8.18 |
| Static VREF drop at the pin | ≤ 2 mV | 1.32 | 1.21 | 1.43 |
| Charged capacitors at the first time point, every charged run | ≤ 1 mV | 0.15 | 0.12 | 0.18 |
| VCM from its steady level at the judged conversion, fast mode | ±1 mV | -0.27 to -0.26 | -0.10 to -0.09 | +0.78 to +0.90 |
| The same, slow mode | ±1 mV | +0.0008 to +0.0009 | +0.0023 | +0.0008 |
| VCM from steady at the first conversion, where the power window starts, fast and slow | ±5 mV | 1.00, 3.71 | | |

The planted faults are the b7 cell drawn with the b3 VCM gate in the drivers' layout script
(driver_settle), the strap estimate typed in picofarads for femtofarads (dc_error_ends_tt), the
comparator's load left out of the model (model_load_closure), the b2 and b1 unit counts swapped
in the array generator (dnl_nominal), D9 taken a clock early in the controller
(logic_failures), a flipped settling sign, a flipped coupling sign, a doubled droop and a
flipped sign of the common-mode offset term in the model (each fails its known-answer tests),
a termination unit drawn on the b0 track (LVS of the array), the comparator's row-2 drains left
uncrossed (LVS of the comparator) and the termination and b0 drivers' inputs swapped (LVS of
the drivers). The run took 9,931 CPU-s, printed as 165 CPU-minutes (`.ci/run` counts the CPU
time of every process it starts), within the 185 allowed at this stage, and 28 minutes of wall
time on 8 cores. The whole-circuit runs (dc_codes, dc_codes_slow, the late-clock and start-up
runs) are 83 of those CPU-minutes, the two power benches 19 and the 300 DNL samples, each with
its own comparator, 21. Earlier runs of this stage: that of commit 6957d67, whose DNL and
model benches counted only the array's own bottom-plate wiring in the second step's charge
(0.336 LSB at worst), gave every other figure the same in 9,549 CPU-s (159 CPU-minutes), and
that of commit 015defd, which also lacked the start-state rows of the slow run at ss_cold, in
9,108 CPU-s (151 CPU-minutes). The run of commit 428d867 failed one row only: the model's own
run of the driver bench did not find the drivers' gate nets (design notes). Open items and the
cases listed with their figures (the switch's boosted node, its pedestal at ff_hot and the
switch benches' operating point) are in `signoff/pending`, which CI prints.

## Getting started

The project needs the machine's own tools: ngspice 45 with XSPICE and OSDI, Verilator,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 (with the packages of `requirements.txt`, cocotb among them),
and `signoff`, the sign-off command. `signoff`
is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off, and
SIGNOFF OPEN means that everything that failed is on the open list `signoff/pending`.

| Command | What it does |
|---|---|
| `make conversion` | converts the eight DC inputs at tt on the whole circuit and prints a line for each: input, expected code, code and error (about 2 to 3 minutes on 8 cores) |
| `make flow` | runs the comparator-delay deck at ss_cold and ff_hot, writes their delays into the controller's constraints (`build/flow/constraint.sdc`), takes `sar_ctrl` through the stock flow into `build/flow` and writes its gate netlist, `build/flow/sar_ctrl_gates.sp` (about 2.5 minutes) |
| `make layout` | draws the capacitor array, the switch, the comparator, the bit drivers and the VCM divider into `build/gds` and their pictures into `doc` |
| `make placement` | places the drawn blocks around the array, unwired, into `build/gds/core_placement.gds` and `doc/core_placement.png`, and prints the length and estimated load of each net between them |
| `make linearity` | DNL and missing codes of 100 mismatch seeds at tt, from the bit-true model on the extracted array |
| `make vcm-ripple` | VCM at the start of six back-to-back conversions at tt, against its steady ripple |
| `make sine-ff-hot` | converts a 64-point sine on the whole circuit at ff_hot in eight runs and plots its spectrum to `build/plots/sine_ff_hot.png` (about 10 minutes on 8 cores) |
| `make figures` | draws the datasheet's curves into `doc/figures` from the last `signoff run` in `build/signoff/adc` |
| `make waves` | reruns a conversion pair at tt with the top plates, VCM, VREF and clocks saved, and plots them to `build/plots/waves_tt.png` |
| `make check` | builds everything, runs the layout rule checks, `signoff run` on each configuration and the unit tests, and prints the open items |

`bash .ci/run` installs what Debian's packages serve and the machine lacks (make, Icarus
Verilog, Verilator, Yosys, Netgen, KLayout, patch, pip), stops with a plain message naming
ngspice, OpenROAD, Magic, signoff, the kit or the flow scripts where one of them is missing,
since no package serves the machine's own builds, installs the Python packages and runs
`make check`, which is what CI does. It prints each bench's run count and time, and at the
end the CPU time of the whole run.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 0.5 V common mode, ±1.0 V full scale |
| vref | in | 1.0 V reference |
| clk | in | 28 MHz (fast) or 7 MHz (slow) |
| rst_n | in | reset, active low, asserted at once and released through two flops on clk; holds the switches open |
| slow | in | 1 selects the low-noise mode from the next conversion on |
| dout[9:0] | out | code of the last conversion, offset binary |
| valid | out | high for one clock when dout is new |
| vdd, vss | supply | 1.08 to 1.32 V |

## Conversion sequence

| Clock | Action |
|---|---|
| 0 to 2 | Track. MSB plates on ground, the others on VREF. `slow` is taken at clock 0. |
| 3 | The switches open. Decision D9 on the sampled input. |
| 4 | Second step: the higher side's non-MSB plates go from VREF to VCM, the lower side's MSB goes to VREF and its non-MSB plates to VCM. Decision D8 against ±VREF/2. |
| 5 to 12 | Merged-capacitor steps on bits 7 to 0 (higher side to ground, lower side to VREF). Decisions D7 to D0. |
| 13 | `dout` and `valid` are registered. |

The DAC moves at each rising edge and settles while the clock is high, and the comparator
evaluates while it is low. After `rst_n` rises, clock 0 of the first conversion comes at the
third rising edge, and that conversion raises no `valid`.

## Drawn blocks

| Block | Size | Checks of its own | Row on the block alone |
|---|---|---|---|
| cdac_array | 379 x 121 um | `signoff/cdac_array.toml`: DRC, LVS, extraction, planted LVS fault | top-plate load Cp + 2 Cx, at most 6.5 fF |
| bootstrap_switch | 77 x 44 um | `signoff/bootstrap_switch.toml`: DRC, LVS, extraction | load on the top plate in hold, at most 8 fF |
| comparator | 25 x 27 um | `signoff/comparator.toml`: DRC, LVS, extraction, planted LVS fault | decision at 1 mV in slow mode, -40 and 125 C, at most 8 ns |
| dac_driver | 156 x 41 um a side | `signoff/dac_driver.toml`: DRC, LVS (with the array, its load), extraction, planted LVS fault | second step of one side's drivers into the extracted array to 1 mV, VCM at 0.35 and 0.65 V, at most 10 ns |
| vcm_divider | 143 x 173 um | `signoff/vcm_divider.toml`: DRC, LVS, extraction | VCM's Thevenin resistance, at most 10 kohm |

Each block places the kit's device PCells (or, for the array, its MIM units) and wires them
with plain shapes, labels its ports on metal, and ties its wells and substrate inside. The
project's own measure of LU.b and the wide-metal rules (`layout/rules.py`) runs on all five.
`signoff/adc.toml` holds each block's layout key, so the whole-circuit runs, the offset runs
and the model's block runs simulate the extractions (capacitance only).

The 27 fF top-plate budget a side is written as shares: array 6.5 fF, straps 1.0 fF, switch
8 fF, comparator 10 fF and 1.5 fF for the wiring that drawing the macro will add.

The nets between the blocks are still estimates in `circuits/adc_core.sp`, sized from the
placement below (`make placement`) at 0.10 fF/um of Metal2 (0.15 fF/um for the 2 um MSB and b7
lines) and 0.30 fF/um for a 5 um TopMetal1 rail: each top-plate strap beyond the array's edge
(20 um as placed, 1.0 fF a side, `top_strap`), each bottom-plate line from its driver to the
array's port (1.7 fF for the termination line to 23.6 fF for the MSB's, 157 um), the VCM and
VREF rails from the divider to both driver rows (133 and 129 fF), and clkc and sample (15 and
20 fF). The controller is not placed yet.

![placement of the drawn blocks](doc/core_placement.png)

### Capacitor array

Each half of `cdac_array` is its own common-centroid array of 16 x 32 units (2.6 x 2.6 um
cap_cmim at a 5 x 6 um pitch). The MSB fills two opposite quadrants of the half and the other
groups the other two, in tiles of 4 x 4 units that keep every group point-symmetric about the
half's centre, and b0 and the termination unit sit on the two cells beside the centre. Few
plates of the MSB then border another group's, so the second step, which lifts the lower MSB
plate while every other plate falls, carries almost no charge from VREF into VCM through the
wiring. The N half is the mirror image of the P half about the comparator's axis, where a
grounded substrate-tie shield runs between them. A ring of dummy units at the same pitch
surrounds each half. Each dummy sits on its own Metal5 plate, joined to the edge unit beside it
with its top plate shorted to that plate and carrying a TopMetal1 face, so that the edge strips
face their own units' plates rather than the substrate.

Every unit has its own Metal5 bottom plate, with Metal4 under the slits between plates, and
drops onto its group's Metal3 track. Each row's track runs to the nearer of two bundles of ten
Metal2 trunks, one on the outer side and one on the axis side, which meet below the array and
end in the ports there. The top plates are TopMetal1 strips over each row, joined by short
TopMetal1 bridges between rows, and a TopMetal2 strap leaves each half over its top row's
inner unit, on the edge that faces the switches and the comparator.

![cdac_array layout](doc/cdac_array_layout.png)

### Bootstrapped switch

One cell, mirrored for the N side. The output (the top plate) is Ms2's drain strip on the
bottom edge, near the corner that faces the comparator, and the boosted gate net keeps to the
far side of Ms2 on its own Metal3 line. The capacitors fill the left of the cell.

![bootstrap_switch layout](doc/bootstrap_switch_layout.png)

### Comparator

The input pair is a common-centroid quad, each device split in two halves placed crosswise
with dummy fingers at the row ends, and the first stage and the latch are mirrored about the
cell's vertical axis, with the shared tails on it. The integration capacitors sit on either
side, and `inp` and `inn` are pins on the bottom edge, left and right of the axis, facing the
two straps.

![comparator layout](doc/comparator_layout.png)

### Bit drivers

One row a side, drawn once and mirrored for the N side, with a cell for each driver size: the
termination and b0 to b7 as three-level drivers and the MSB as a two-level one, the termination
at the outer end and the MSB at the inner end. Each cell holds its gate logic along the bottom
edge, where the `msb`, `upN` and `dnN` inputs arrive on Metal3, its switches above it, and the
VREF, VCM and vss rails (6 um each on Metal4, Metal5 and TopMetal1) along the top, which the
bottom-plate outputs cross on their own Metal2 lines to the row's top edge (2 um wide for the
MSB and b7). The row sits under the array's outer corner, where its bottom-plate ports leave.

![dac_driver layout](doc/dac_driver_layout.png)

### VCM divider

Eight equal rppd units (1 x 18.2 um) in one row with a dummy at each end, five above the tap and
three below in the order T B T T B T B T, which puts the two groups' centroids 0.27 of a pitch
apart, the least that five and three units allow. The four 70 x 70 um MIM capacitors (three on
VCM, one on VREF) stand above the row on one Metal5 plane that is vss, the three VCM top plates
joined in TopMetal1 across their width.

![vcm_divider layout](doc/vcm_divider_layout.png)

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and `adc_core`, which joins them with the kit cells and the controller |
| layout/ | the scripts that draw `cdac_array` (gdstk), `bootstrap_switch`, `comparator`, `dac_driver` and `vcm_divider` (the kit's PCells through KLayout's Python module), `placement.py`, which places the drawn blocks, and `rules.py`, the project's own measure of LU.b and the wide-metal spacing rules |
| rtl/ | `sar_ctrl.sv` and its d_cosim wrapper |
| flow/ | the stock-flow configuration and the constraints of `sar_ctrl` with the comparator delays left open, the script that fills them from the comparator-delay deck's runs, the flow bench, and the gate-netlist writer |
| benches/ | ngspice testbenches, the model's command benches, and in `benches/logic` the cocotb bench and the reset test of the controller |
| sizing/ | the gm/ID, switch and delay tables, built from the kit (`tables.md` is generated) |
| model/ | the bit-true converter, the model with its error terms and the block runs that feed it, the DNL, SNDR and switching-energy routines, and the noise budget |
| signoff/ | the sign-off configurations (`adc.toml` for every row, and `cdac_array.toml`, `bootstrap_switch.toml`, `comparator.toml`, `dac_driver.toml` and `vcm_divider.toml` for the drawn blocks), the locked limits and the open items |
| doc/ | the datasheet with its figures, design review findings and design notes |
| tests/ | unit tests and planted faults |

`circuits/cdac_array.sp` is typed out by `circuits/gen_cdac_array.py`, `sizing/tables.md` by
`sizing/tables.py`, each `doc/BLOCK_layout.png` by its `layout/BLOCK.py`, `doc/core_placement.png` by `layout/placement.py`, the curves in
`doc/figures` by `tools/datasheet_figures.py` (`make figures`, from the run named in each), and the block of
per-device measures in `benches/switch_stress.sp` by `benches/gen_switch_stress.py`. The long bracketed bridge lists of `circuits/sar_ctrl_cosim.sp` and the
controller's port list in `circuits/adc_core.sp` were typed out by one-off scripts that are
not kept, and both files have been edited by hand since. `build/flow/sar_ctrl_gates.sp`, the
routed controller as kit cells, is written by `flow/gates_to_spice.py` at build time and is not
committed, and so is `build/flow/constraint.sdc`, which `flow/make_sdc.py` writes from the
committed constraints and that build's comparator-delay runs.
Every other circuit is hand-written.
