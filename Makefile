# SAR ADC macro: generated netlists, the controller build, the own tests and sign-off.

PYTHON ?= python3
VVP := build/sar_ctrl.vvp

.PHONY: all netlists generated rtl tables logic count layout crossings offsets tester-view flow test signoff clean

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
	git diff --exit-code --stat -- spice benches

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

# controller against an ideal charge-conservation DAC, every code and every test level
logic: build/sar_ctrl_tb.vvp
	vvp -n $< | tee build/logic.log
	grep -q '^logic_failures = 0$$' build/logic.log

build/sar_ctrl_tb.vvp: rtl/sar_ctrl.sv tests/logic/sar_ctrl_tb.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# the controller through the stock OpenROAD flow, then its timing and power; about half an hour
flow:
	sh flow/run_flow.sh

signoff: all layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

test: generated rtl logic count signoff

clean:
	rm -rf build
