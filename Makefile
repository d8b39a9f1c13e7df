# native_telemetry_adc build

PYTHON ?= python3
COSIM := build/cosim
RTL := rtl/sar_ctrl.sv

.PHONY: all cosim tables array flow layout layout-rules placement conversion waves linearity vcm-ripple sine-ff-hot figures check clean

all: cosim array tables layout flow

cosim: $(COSIM)/sar_ctrl_cosim.so

# vlnggen names the library after the first .v file and builds in the current folder
$(COSIM)/%.so: rtl/%.v $(RTL)
	mkdir -p $(COSIM)/$*
	cd $(COSIM)/$* && rm -rf $*_obj_dir $*.so && ngspice vlnggen ../../../rtl/$*.v ../../../$(RTL) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(COSIM)/$*/$*.so || { cat $(COSIM)/$*/vlnggen.log; exit 1; }
	grep -A1 out_drive $(COSIM)/$*/$*_obj_dir/outputs.h | grep -q out_data \
		|| { echo "vlnggen reordered the output vectors"; cat $(COSIM)/$*/$*_obj_dir/outputs.h; exit 1; }
	cp $(COSIM)/$*/$*.so $@

array: circuits/cdac_array.sp

circuits/cdac_array.sp: circuits/gen_cdac_array.py
	$(PYTHON) circuits/gen_cdac_array.py

# the drawn array and its picture
# the routed controller and its gate netlist with wire loads, for the power benches
flow: build/flow/sar_ctrl_gates.sp

# the comparator's latest settling (ss_cold) and earliest move (ff_hot) as the flow's input delays
build/flow/constraint.sdc: flow/constraint.sdc flow/make_sdc.py flow/cmp_delay.sp circuits/comparator.sp signoff/adc.toml
	signoff sim signoff/adc.toml cmp_delay --corner ss_cold -j 2 --out build/flow/cmp_delay.ss_cold
	signoff sim signoff/adc.toml cmp_delay --corner ff_hot -j 2 --out build/flow/cmp_delay.ff_hot
	$(PYTHON) flow/make_sdc.py

build/flow/sar_ctrl_gates.sp: $(RTL) flow/config.mk build/flow/constraint.sdc flow/run_flow.py flow/gates_to_spice.py
	$(PYTHON) flow/run_flow.py --run
	$(PYTHON) flow/gates_to_spice.py

DRAWN := cdac_array bootstrap_switch comparator dac_driver vcm_divider

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/cdac_array.gds doc/cdac_array_layout.png: layout/cdac_array.py layout/picture.py circuits/gen_cdac_array.py
	$(PYTHON) layout/cdac_array.py

# the drawn blocks placed around the array, unwired, and the lengths of the nets between them
placement: layout
	$(PYTHON) layout/placement.py

# blocks drawn from the kit's device PCells
build/gds/%.gds: layout/%.py layout/picture.py
	$(PYTHON) layout/$*.py

# the project's own measure of LU.b and the wide-metal spacing rules on every drawn block
layout-rules: layout
	@status=0; for cell in $(DRAWN); do $(PYTHON) layout/rules.py build/gds/$$cell.gds || status=1; done; exit $$status

tables: build/sizing/gmid.csv

build/sizing/gmid.csv: sizing/tables.py
	$(PYTHON) sizing/tables.py

# one conversion of each of the eight DC inputs at tt, a line each
conversion: cosim array layout
	$(PYTHON) tools/conversion.py

# DNL and missing codes of 100 mismatch seeds at tt, from the model on the array
linearity: layout
	signoff sim signoff/adc.toml linearity --corner tt --samples 100

# VCM at the start of six back-to-back conversions at tt against its steady ripple
vcm-ripple: cosim layout
	signoff sim signoff/adc.toml vcm_ripple --corner tt

# a 64-point sine at ff_hot on transistors, eight runs of eight conversions, and its spectrum
sine-ff-hot: cosim layout
	signoff sim signoff/adc.toml sine --corner ff_hot --at segment=0,1,2,3,4,5,6,7
	$(PYTHON) tools/sine_spectrum.py build/signoff/adc.sim.sine/spec/sine build/plots/sine_ff_hot.png

# the datasheet's curves from the last whole sign-off run, into doc/figures
figures:
	$(PYTHON) tools/datasheet_figures.py build/signoff/adc doc/figures

# waveforms of a conversion pair at tt for review, as build/plots/waves_tt.png
waves: cosim layout
	signoff sim signoff/adc.toml waves --corner tt
	$(PYTHON) tools/plot_waves.py build/signoff/adc.sim.waves/spec/waves/tt/waves.txt build/plots/waves_tt.png

# the whole sign-off run, the project's tests and the open items
check: all
	@status=0; \
	$(MAKE) --no-print-directory layout-rules || status=1; \
	for config in signoff/*.toml; do \
		case "$$config" in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		signoff run $$config || status=1; \
		$(PYTHON) tools/bench_times.py build/signoff/$$name/report.json || status=1; \
	done; \
	$(PYTHON) -m pytest -q tests benches/logic flow || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
