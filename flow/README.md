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
| `python3 flow/run_flow.py --run` | runs the flow in `build/flow` (what `make flow` does) and prints the four figures below |
| `python3 flow/run_flow.py` | the flow bench: times the routed design in `build/flow`, writing its scripts and logs in `$SIGNOFF_DIR` under signoff, and prints the same figures |
| `python3 flow/gates_to_spice.py` | writes `build/flow/sar_ctrl_gates.sp` from the run in `build/flow` |
| `signoff sim signoff/adc.toml cmp_delay --corner ss_cold` | the comparator-and-latch delays behind the input delays below (also at tt and ff_hot) |
| `signoff sim signoff/adc.toml gates_check --corner tt` | clocks the gate netlist alone and prints its code and supply current |
| `python3 -m pytest -q flow` | unit tests of the two scripts |

With `--run`, `run_flow.py` starts from empty result folders. It exits non-zero if a step fails or a
figure can't be read. After the flow it reads the final database again in OpenROAD, once with
the slow Liberty for setup and once with the fast Liberty for hold, each time with the flow's
SPEF, propagated clocks and a 5 % derate (`set_timing_derate -early 0.95 -late 1.05`). The
violation count adds the detailed router's last count, or a fresh `check_drc` of the filled
design if that is higher, to the antenna violations. The setup and hold paths of each read are
in `setup_slow.log` and `hold_fast.log` in the run folder.

## Constraints

| Port | Constraint | Reason |
|---|---|---|
| clk | 35.714 ns (28 MHz), driven by sg13g2_buf_2 | the fast mode's clock, from `Xclkin` in `adc_core` |
| cmp_p, cmp_n | input delay after the falling edge, 0.43 ns least and 1.64 ns most | the comparator evaluates while clk is low, and its latch holds through the rising edge |
| rst_n, slow | at most 5 ns to every register pin, no hold check | asynchronous reset and a pin taken once a conversion, with no clock of their own |
| every output | due 2.5 ns after the rising edge, into a buf_1 input (buf_4 on sample) and 5 fF | the DAC settles in 15 ns of the 17.9 ns high phase |

The comparator figures come from `flow/cmp_delay.sp`, which holds the clock gate, the comparator
and the NAND2 latch of `adc_core` with the inputs of `benches/comparator.sp`. Each evaluation
flips the decision, and the deck prints the first output to move after `clk_buf` falls with
100 mV in, the last to settle with 1 mV in, and the largest swing of either latch output while
the comparator resets. Because the latch output can only move half a period after the rising
edge, the hold check on these inputs has about 18 ns of slack. That check is what covers the
reset race of the design review's finding 1.

| Figure (fast mode) | tt | ss_cold | ff_hot |
|---|---|---|---|
| first latch output to move, 100 mV in | 0.617 ns | 0.945 ns | 0.470 ns |
| last latch output to settle, 1 mV in | 1.020 ns | 1.637 ns | 0.785 ns |
| latch output swing while the comparator resets | 0.41 mV | 0.38 mV | 0.47 mV |

A full-scale input (1 V, the first decision's worst case) moves the latch 0.433 ns after the
falling edge at ff_hot, and that is the least delay the SDC takes.

## Results

From `python3 flow/run_flow.py --run` on commit 547acab (2026-12-25), which the CI run named
in the project README repeats figure for figure:

| Figure | Value |
|---|---|
| route violations (router, final check_drc, antennas) | 0 |
| worst setup slack, slow corner, 5 % derate | 0.595 ns (an output of the DAC decode) |
| worst hold slack, fast corner, 5 % derate | 0.114 ns (register to register) |
| cells apart from fill | 296, of which 37 registers and 9 clock buffers |
| cell area | 4,104 um² |
| flow run time on 2 cores | 64 s of wall time, 75 CPU-s |

## Gate netlist

`gates_to_spice.py` reads `6_final.v` for the cells and their connections, `6_final.def` for
what is placed, and the SPEF that the flow writes with OpenRCX and the platform's rules for the
wire capacitance. It writes one `.subckt sar_ctrl` with the ports in the order of the `Xlogic`
instance in `adc_core`, one instance of each placed cell with its pins in the kit's SPICE
order, and one `cparasitic` to vss per net. That load is the net's whole routed capacitance,
with coupling to other nets taken to vss. Fill cells hold no devices and are left out, and a
clock-tree dummy load keeps its open output on a node of its own. The current run gives 296
cells on 298 nets with 879 fF of wire.

`flow/gates_check.sp` (run once at tt on commit 547acab, 2026-12-25) clocks the gate netlist at 28 MHz at tt, with rst_n and a fixed pattern of
latched decisions from PWL sources through kit buffers, and every output into a kit buffer.
For the pattern of code 715 it reads 715 in the second conversion, with no `valid` in the first.
The controller alone draws 48.9 µA (58.6 µW) from its own supply over both conversions. That
run took about 10 CPU-minutes on a busy machine.
