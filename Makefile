# thetalin build, main job and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CHECKED := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/thetalin_serial.sv
BUILD := build/rtl

.PHONY: all rtl trim test pytest logic-bench signoff clean

all: rtl trim

# register images for Icarus, the tester and d_cosim
rtl: $(BUILD)/tb_thetalin_serial.vvp $(BUILD)/thetalin_serial_cosim.inc

$(BUILD)/tb_thetalin_serial.vvp: $(RTL) tests/rtl/tb_thetalin_serial.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/thetalin_serial_cosim.vvp: $(RTL) benches/thetalin_serial_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s thetalin_serial_cosim -o $@ $^

$(BUILD)/thetalin_serial_cosim.inc: $(BUILD)/thetalin_serial_cosim.vvp
	printf '.model thetalin_serial_rtl d_cosim simulation="ivlng" delay=100p sim_args=["%s"]\n' "$(abspath $<)" > $@

spice/lna_dac.spice: spice/lna_dac.py
	$(PYTHON) $<

# production trim and IIP3 at typical
trim: rtl
	$(PYTHON) -m thetalin.iip3_bench --table

logic-bench: $(BUILD)/tb_thetalin_serial.vvp
	vvp -n $<

pytest:
	$(PYTHON) -m pytest -q tests/python

signoff: rtl
	@for config in $(CHECKED); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: rtl pytest logic-bench signoff

clean:
	rm -rf build
