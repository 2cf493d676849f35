# SAR ADC macro: generated netlists, the controller build, the own tests and sign-off.

PYTHON ?= python3
VVP := build/sar_ctrl.vvp

.PHONY: all netlists generated rtl tables logic test signoff clean

all: netlists rtl

netlists:
	$(PYTHON) tools/write_top.py
	$(PYTHON) tools/write_hold_array.py
	$(PYTHON) tools/write_dac_array.py
	$(PYTHON) tools/write_conversion_bench.py

# the committed netlists and decks must be what their scripts write
generated: netlists
	git diff --exit-code --stat -- spice benches

rtl: $(VVP)

$(VVP): rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# gm/ID and delay tables; slow, so not part of the default build
tables:
	$(PYTHON) tools/gmid_tables.py

# controller against an ideal charge-conservation DAC, every code and every test level
logic: build/sar_ctrl_tb.vvp
	vvp -n $< | tee build/logic.log
	grep -q '^logic_failures = 0$$' build/logic.log

build/sar_ctrl_tb.vvp: rtl/sar_ctrl.sv tests/logic/sar_ctrl_tb.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

test: generated rtl logic signoff

clean:
	rm -rf build
