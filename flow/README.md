# sar_ctrl through the stock flow

The controller in `rtl/sar_ctrl.sv` is taken through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2, cells sg13g2_stdcell) to a routed
block with fill cells, and its routed netlist is written out as kit-cell SPICE for the power
benches. Synthesis reads the SystemVerilog with slang. The flow repairs at both kit corners
(slow 1.08 V 125 C and fast 1.32 V -40 C). The core is 100 x 100 um inside a 140 x 140 um die,
because the stock power ring needs a core of at least 100 um with 20 um around it.

Three settings differ from the platform's defaults. The routing tracks are put on the cell grid
(0.48 um across and 0.42 um up on Metal1 to Metal5), global routing takes a layer adjustment of
0.3, and only fill cells are placed in the gaps, because decap cells break M1.b next to some
cells. The clock tree is held to clusters of 8, the Liberty fanout limit.

## Running it

| Command | What it does |
|---|---|
| `make flow` | runs `cmp_delay` at ss_cold and ff_hot, writes the constraints, runs the flow in `build/flow` and writes the gate netlist |
| `signoff sim signoff/adc.toml cmp_delay --corner ss_cold -j 2 --out build/flow/cmp_delay.ss_cold` | the latest settling of the comparator and latch (the same with ff_hot for the earliest move) |
| `python3 flow/make_sdc.py` | writes `build/flow/constraint.sdc` from `flow/constraint.sdc` and the two runs above |
| `python3 flow/run_flow.py --run` | runs the flow in `build/flow` and prints the figures below |
| `python3 flow/run_flow.py` | the flow bench: times the routed design in `build/flow`, writing its scripts and logs in `$SIGNOFF_DIR` under signoff, and prints the same figures |
| `python3 flow/gates_to_spice.py` | writes `build/flow/sar_ctrl_gates.sp` from the run in `build/flow` |
| `signoff sim signoff/adc.toml gates_check --corner tt` | clocks the gate netlist alone and prints its code and supply current |
| `python3 -m pytest -q flow` | unit tests of the three scripts |

With `--run`, `run_flow.py` starts from empty result folders. It exits non-zero if a step fails or a
figure can't be read. After the flow it reads the final database again in OpenROAD, once with
the slow Liberty for setup and once with the fast Liberty for hold, each time with the flow's
SPEF, propagated clocks and a 5 % derate (`set_timing_derate -early 0.95 -late 1.05`). The
violation count adds the detailed router's last count, or a fresh `check_drc` of the filled
design if that is higher, to the antenna violations. The setup and hold paths of each read are
in `setup_slow.log` and `hold_fast.log` in the run folder.

The derate is read back from OpenSTA and not taken from the script. In each read, the worst path
that a register launches is timed before and after `set_timing_derate`, and the ratio of its two
arrival times gives the late derate at the slow corner and the early one at the fast corner.
`derate_pct` is the smaller of the two. The setup and hold slacks include the recovery and
removal checks of the synchronised reset, which are also printed on their own.

## Constraints

The flow reads `build/flow/constraint.sdc`, which `make_sdc.py` writes from the committed
`flow/constraint.sdc`. The committed file holds `@cmp_delay_min_ns@` and `@cmp_delay_max_ns@`
where the comparator delays go, and `make_sdc.py` fills them in from the logs of the build's two
`cmp_delay` runs. It stops if a run is missing, printed a figure more or less than once, printed
one that is not a number or lies outside the clock's low phase, or did not decide every
evaluation right. The flow runs again when the comparator, the deck or the constraints change.

| Port | Constraint | Reason |
|---|---|---|
| clk | 35.714 ns (28 MHz), driven by sg13g2_buf_2 | the fast mode's clock, from `Xclkin` in `adc_core` |
| cmp_p, cmp_n | input delay after the falling edge, least from ff_hot and most from ss_cold | the comparator evaluates while clk is low, and its latch holds through the rising edge |
| rst_n | false path | it reaches only the asynchronous resets of the two synchroniser flops |
| slow | at most 5 ns to every register pin, no hold check | a pin taken once a conversion, with no clock of its own |
| every output | due 2.5 ns after the rising edge, into a buf_1 input (buf_4 on sample) and 5 fF | the DAC settles in 15 ns of the 17.9 ns high phase |

The synchronised reset leaves `reset_sync[1]` on the rising edge and reaches the asynchronous
reset of every other flop with a reset, so OpenSTA times it with recovery and removal checks
against the clock like any register path. The bit and flag flops have no reset in the RTL, and
their reset pins are tied off.

The comparator figures come from `flow/cmp_delay.sp`, which holds the clock gate, the comparator
and the NAND2 latch of `adc_core` with the inputs of `benches/comparator.sp`. Each evaluation
flips the decision. The deck prints the first output to move after `clk_buf` falls with a
full-scale 1 V in (the first decision's worst case), the last to settle with 1 mV in, and the
largest swing of either latch output while the comparator resets. The SDC takes the least delay
from the ff_hot run and the most from the ss_cold run. Because the latch output can only move
half a period after the rising edge, the hold check on these inputs has about 18 ns of slack.
That check is what covers the reset race of the design review's finding 1.

| Figure (fast mode) | ss_cold | ff_hot |
|---|---|---|
| first latch output to move, 1 V in | 1.167 ns | 0.703 ns (least delay) |
| last latch output to settle, 1 mV in | 2.401 ns (most delay) | 1.500 ns |
| latch output swing while the comparator resets | 0.25 mV | 0.25 mV |

These come from the `cmp_delay` runs that `make flow` made in the CI run of commit 8c797d6,
with the comparator whose pair is 3.5/1.0 um. The comparator before it (pair 7/0.26 um) gave
0.433 and 1.637 ns.

## Results

From `make flow` in the CI run of commit 8c797d6:

| Figure | Value |
|---|---|
| route violations (router, final check_drc, antennas) | 0 |
| worst setup slack, slow corner, 5 % derate | 0.578 ns (an output of the DAC decode) |
| worst hold slack, fast corner, 5 % derate | 0.126 ns (register to register) |
| recovery slack of the synchronised reset, slow corner | 34.28 ns, on 20 reset pins |
| removal slack of the synchronised reset, fast corner | 0.238 ns, on the same 20 pins |
| derate read back, late and early | 5.00 % and 5.00 % |
| cells apart from fill | 296, of which 39 registers and 9 clock buffers |
| cell area | 4,199 um² |
| run time of `make flow` on 2 cores, measured on commit 2ee3172 | 139 s of wall time, 159 CPU-s (44 CPU-s of them in the two `cmp_delay` runs) |

## Gate netlist

`gates_to_spice.py` reads `6_final.v` for the cells and their connections, `6_final.def` for
what is placed, and the SPEF that the flow writes with OpenRCX and the platform's rules for the
wire capacitance. It writes one `.subckt sar_ctrl` with the ports in the order of the `Xlogic`
instance in `adc_core`, one instance of each placed cell with its pins in the kit's SPICE
order, and one `cparasitic` to vss per net. That load is the net's whole routed capacitance,
with coupling to other nets taken to vss. Fill cells hold no devices and are left out, and a
clock-tree dummy load keeps its open output on a node of its own. The run of commit 2ee3172 gives 296
cells on 300 nets with 835 fF of wire.

`flow/gates_check.sp` clocks the gate netlist at 28 MHz at tt, with rst_n and a fixed pattern
of latched decisions from PWL sources through kit buffers, and every output into a kit buffer.
Its conversions start at the third rising edge after the release, behind the reset
synchroniser. Run once at tt with the deck and netlist of commit 4f7ce2e (`signoff sim
signoff/adc.toml gates_check --corner tt`, 2026-12-25), the pattern of code 715 reads 715 in
the second conversion, with no `valid` in the first, and the controller alone draws 49.4 µA
(59.2 µW) from its own supply over both conversions. No row reads this bench, and CI does not run it.
