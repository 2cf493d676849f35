# SAR ADC macro: generated netlists, the controller build, the own tests and sign-off.

PYTHON ?= python3
VVP := build/sar_ctrl.vvp

.PHONY: all netlists generated rtl tables logic equivalence count model layout crossings offsets tester-view model-record flow test signoff clean

all: netlists rtl

netlists:
	$(PYTHON) tools/write_top.py
	$(PYTHON) tools/write_hold_array.py
	$(PYTHON) tools/write_dac_array.py
	$(PYTHON) tools/write_conversion_bench.py
	$(PYTHON) tools/write_front_end_benches.py
	$(PYTHON) tools/write_kick_benches.py

# the committed netlists and decks must be what their scripts write
generated: netlists
	git diff --exit-code --stat -- spice benches model/decks

# the converter's MOSFETs, flattened from the top netlist
count: netlists
	$(PYTHON) tools/count_mosfets.py

# the drawn DAC array; GDS is built, never committed
layout:
	$(PYTHON) tools/draw_dac_array.py

rtl: $(VVP)

$(VVP): rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# gm/ID and delay tables; slow, so not part of the default build
tables:
	$(PYTHON) tools/gmid_tables.py

# records outside CI: each block's shortest bench at the crossings, and the offset seeds at the
# extreme corners; both rewrite their page in doc/
crossings: all layout
	$(PYTHON) tools/record_runs.py crossings

offsets: all
	$(PYTHON) tools/record_runs.py offsets

# the test mode as a tester sees it: each forced code's transition from the last decision, at tt
tester-view: all layout
	$(PYTHON) tools/record_runs.py tester-view 5

# the model bench at every corner, its parameters at tt for the model's own uses, and the
# datasheet's curves drawn from them
model-record: all layout
	$(PYTHON) tools/record_runs.py model 3
	$(PYTHON) tools/plot_datasheet.py

# the controller's bench around the model's levels and its reset test; both figures must be 0
logic:
	mkdir -p build
	sh tests/logic/run_logic.sh > build/logic.log || { cat build/logic.log; exit 1; }
	cat build/logic.log
	grep -q '^failures = 0$$' build/logic.log
	grep -q '^unknown_outputs = 0$$' build/logic.log

# The restructured controller against its previous implementation, cycle for cycle. Not in
# make test: it holds the controller to the earlier RTL, which a later change may leave on purpose.
equivalence:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/equivalence.vvp tests/logic/sar_ctrl_equivalence_tb.sv \
	  tests/cases/logic/sar_ctrl_reference.sv rtl/sar_ctrl.sv
	vvp -n build/logic/equivalence.vvp | tee build/logic/equivalence.log
	grep -q '^equivalence mismatches: 0$$' build/logic/equivalence.log

# the behavioural model's tests, and the level at every decision for the controller's testbench
model:
	$(PYTHON) -m pytest -q tests/model
	mkdir -p build
	$(PYTHON) -m model.export_levels build/levels.txt

# the controller through the stock OpenROAD flow, then its timing and power
flow:
	sh flow/run_flow.sh

# signoff run on each configuration: the drawn array alone, then the macro. The routed controller
# takes the stock flow some 12 minutes, so it is built beside the macro's run from its start, and
# the flow bench waits for it under its lock (flow/run_flow.sh). It starts after the array's run,
# whose planted fault copies the build folder.
signoff: all layout
	signoff run signoff/dac_array.toml
	sh flow/run_flow.sh --build-only > build/flow_build.log 2>&1 & build=$$!; \
	status=0; \
	signoff run signoff/sar_adc.toml || status=1; \
	wait $$build || { echo "the routed controller's build failed, see build/flow_build.log"; status=1; }; \
	cat build/flow_build.log; \
	exit $$status

test: generated rtl count model signoff

clean:
	rm -rf build
