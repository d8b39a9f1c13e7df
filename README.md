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
SystemVerilog that runs inside ngspice through d_cosim and Verilator.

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

RESULTS_TABLE

## Getting started

The project needs the machine's own tools: ngspice 45 with XSPICE and OSDI, Verilator,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off command. `signoff`
is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off, and
SIGNOFF OPEN means that everything that failed is on the open list `signoff/pending`.

| Command | What it does |
|---|---|
| `make conversion` | builds the controller library and converts the eight DC inputs at tt, printing each code |
| `make check` | builds everything, runs `signoff run` on each configuration, the unit tests, and prints the open items |

`bash .ci/run` installs the Python packages and runs `make check`, which is what CI does.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 0.5 V common mode, ±1.0 V full scale |
| vref | in | 1.0 V reference |
| clk | in | 28 MHz (fast) or 7 MHz (slow) |
| rst_n | in | asynchronous reset, active low; holds the switches open |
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
evaluates while it is low. The first conversion after reset raises no `valid`.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and `adc_core`, which joins them with the kit cells and the controller |
| rtl/ | `sar_ctrl.sv` and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| sizing/ | the gm/ID, switch and delay tables, built from the kit (`tables.md` is generated) |
| model/ | the converter's budget model |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review findings and design notes |
| tests/ | unit tests and planted faults |

`circuits/cdac_array.sp` is typed out by `circuits/gen_cdac_array.py`, and `sizing/tables.md`
by `sizing/tables.py`. Every other circuit is hand-written.
