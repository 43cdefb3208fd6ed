# thetalin build, main job and checks

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CHECKED := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/thetalin_serial.sv
BUILD := build/rtl

.PHONY: all rtl layout extracted model images trim maps code-sweep mode-candidates package-map package-search test pytest logic-bench logic-report flow-bench signoff clean venv

all: rtl layout trim

# Python environment from requirements.txt, rebuilt when that file is newer.
# Every Python step runs in it, and its bin folder comes first in the path so that the
# sign-off benches' python3 is this one too.
VENV := .venv
VENV_READY := $(VENV)/installed-requirements.txt
PYTHON := $(CURDIR)/$(VENV)/bin/python
SYSTEM_PATH := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	PATH="$(SYSTEM_PATH)" python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r $<
	cp $< $@

# drawn blocks, one Magic script each, GDS in build/layout
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(wildcard layout/*.tcl)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(DRAWN))

layout: $(LAYOUTS)

# Magic exits 0 after a Tcl error in the script, so the old GDS is removed
# first and any error line in the log fails the build.
build/layout/%.gds: layout/%.tcl $(wildcard layout/common/*.tcl)
	mkdir -p build/layout/$*
	rm -f build/layout/$*/$*.gds $@
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath $<) < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	! grep -i "error" build/layout/$*/magic.log || { echo "$<: Magic reported an error"; exit 1; }
	test -s build/layout/$*/$*.gds || { echo "$<: no $*.gds written"; tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

# pictures of the drawn blocks for the documents
images: $(LAYOUTS)
	mkdir -p doc/images
	for gds in $(LAYOUTS); do \
		klayout -zz -r doc/plots/layout_png.py -rd gds=$$gds -rd png=doc/images/$$(basename $$gds .gds).png || exit 1; \
	done

# Extracted netlists, and for plain runs their copies with fingers and unit
# stacks collapsed
EXTRACTED_CELLS := lna_core lna_replica lna_dac lna_gainstep
EXTRACTED_RAW := $(patsubst %,build/extracted/%.spice,$(EXTRACTED_CELLS))
EXTRACTED_MERGED := $(patsubst %,build/extracted/%_merged.spice,$(EXTRACTED_CELLS))

extracted: $(EXTRACTED_MERGED)

$(EXTRACTED_RAW): build/extracted/%.spice: build/layout/%.gds spice/%.spice
	$(SIGNOFF) extract signoff/$*.toml $*

$(EXTRACTED_MERGED): build/extracted/%_merged.spice: build/extracted/%.spice spice/merge_fingers.py | $(VENV_READY)
	$(PYTHON) spice/merge_fingers.py $< $@

# Verilog-A model of the core's devices, for the model and trim benches
model: build/model/volterra_fet.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }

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
	printf '.include %s\n' "$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" >> $@

spice/lna_dac.spice: spice/lna_dac.py | $(VENV_READY)
	$(PYTHON) $<

# production trim and IIP3 at typical
trim: rtl extracted $(VENV_READY)
	$(PYTHON) -m thetalin.iip3_bench --table

# IIP3 against core current for each candidate, and over the codes; outside CI
# (package_return has a pin more, so only the package map runs it)
CANDIDATES := $(filter-out package_return,$(notdir $(wildcard spice/candidates/*)))
maps: $(addprefix map-,design $(CANDIDATES))

map-%_extracted: extracted $(VENV_READY)
	mkdir -p doc/maps
	$(PYTHON) -m thetalin.current_map $* --extracted $(if $(filter design,$*),--slope) --output doc/maps/$*_extracted.rst

map-%: $(VENV_READY)
	mkdir -p doc/maps
	$(PYTHON) -m thetalin.current_map $* $(if $(filter design,$*),--slope) --output doc/maps/$*.rst

# the low-gain arrangements compared
mode-candidates: extracted $(VENV_READY)
	mkdir -p doc/maps
	$(PYTHON) -m thetalin.mode_candidates --output doc/maps/gainstep_candidates.rst

code-sweep: extracted $(VENV_READY)
	mkdir -p doc/maps
	$(PYTHON) -m thetalin.code_sweep --extracted --output doc/maps/code_sweep_tt.rst

# the RF return and the decoupling against the package's inductances, and the
# production search on the package model beside the bare die's; outside CI
package-map: extracted $(VENV_READY)
	mkdir -p doc/maps
	$(PYTHON) -m thetalin.package_map --output doc/maps/package.rst

package-search: rtl extracted $(VENV_READY)
	mkdir -p doc/maps
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) -m thetalin.package_search --output doc/maps/package_search.rst \
		--sweep-output doc/maps/code_sweep_package_tt.rst

# Datasheet curves at tt on the drawn blocks and their plots, outside CI.
# The ac deck gets the kit's tt models and the cells of the sign-off ac
# bench, and the two-tone runs pick build/extracted up by themselves. Each
# step runs at most two points side by side, and the steps run in turn.
DATASHEET := build/datasheet
DATASHEET_EXTRACTED := build/extracted/lna_core.spice build/extracted/lna_core_merged.spice \
	build/extracted/lna_replica.spice build/extracted/lna_dac.spice build/extracted/lna_gainstep.spice
DATASHEET_CELLS := build/extracted/lna_core.spice build/extracted/lna_replica.spice \
	build/extracted/lna_dac.spice build/extracted/lna_gainstep.spice spice/lna_testmux.spice spice/ind_q10.spice
DATASHEET_LIBRARY := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
DATASHEET_NEEDS = @for file in $(DATASHEET_EXTRACTED); do \
	test -s $$file || { echo "$$file is missing, run make extracted"; exit 1; }; done

.PHONY: datasheet datasheet-ac datasheet-trim datasheet-power datasheet-held datasheet-plots

datasheet: extracted model $(VENV_READY)
	$(MAKE) --no-print-directory datasheet-ac
	$(MAKE) --no-print-directory datasheet-trim
	$(MAKE) --no-print-directory datasheet-power
	$(MAKE) --no-print-directory datasheet-held
	$(MAKE) --no-print-directory datasheet-plots

datasheet-ac:
	$(DATASHEET_NEEDS)
	mkdir -p $(DATASHEET)/ac
	$(PYTHON) -c "from thetalin import twotone; twotone.write_spiceinit('$(DATASHEET)/ac')"
	{ head -n 1 benches/datasheet_ac.sp; \
	  echo ".lib $(DATASHEET_LIBRARY) tt"; \
	  echo ".temp 27"; \
	  echo ".param vdd=1.8"; \
	  for cell in $(DATASHEET_CELLS); do echo ".include $(CURDIR)/$$cell"; done; \
	  tail -n +2 benches/datasheet_ac.sp; } > $(DATASHEET)/ac/run.sp
	cd $(DATASHEET)/ac && ROOT=$(CURDIR) ngspice -b run.sp > ngspice.log 2>&1 \
		|| { tail -20 ngspice.log; exit 1; }
	! grep -E "Error|aborted" $(DATASHEET)/ac/ngspice.log
	{ echo "run datasheet_ac, plain ngspice at tt, 1.8 V, 27 C, extracted lna_core, lna_replica, lna_dac, lna_gainstep, schematic of the rest"; \
	  grep "^code " $(DATASHEET)/ac/ngspice.log; } > $(DATASHEET)/ac_tt.log
	{ head -n 1 $(DATASHEET)/ac_tt.log; grep "^mode " $(DATASHEET)/ac/ngspice.log; } > $(DATASHEET)/modes_tt.log
	grep " freq 2.44 GHz" $(DATASHEET)/ac_tt.log $(DATASHEET)/modes_tt.log

# $(call datasheet_run,module and arguments,log name): one Python bench into its log
define datasheet_run
	$(DATASHEET_NEEDS)
	mkdir -p $(DATASHEET)
	$(PYTHON) -m thetalin.$(1) > $(DATASHEET)/$(2).part
	mv $(DATASHEET)/$(2).part $(DATASHEET)/$(2)
endef

datasheet-power:
	$(call datasheet_run,power_sweep --folder $(DATASHEET)/power,power_tt.log)
	cat $(DATASHEET)/power_tt.log

datasheet-held:
	$(call datasheet_run,held_sweep --folder $(DATASHEET)/held,held_tt.log)
	cat $(DATASHEET)/held_tt.log

datasheet-trim:
	$(call datasheet_run,model_bench trim --folder $(DATASHEET),trim_model_tt.log)
	grep -E "^(best of|search|loss_db)" $(DATASHEET)/trim_model_tt.log

datasheet-plots:
	$(PYTHON) doc/plots/datasheet_plots.py --logs $(DATASHEET) --images doc/images

logic-bench: $(BUILD)/tb_thetalin_serial.vvp
	vvp -n $<

# The same run for the sign-off bench, which reads its figures. The bench
# stops with a fatal error when a check fails, after it has printed them,
# and sign-off takes that line for a crash. So only the figures and the
# count are passed on (the whole log stays in build/rtl/logic.log), and a
# run that never printed its failures fails here.
logic-report: $(BUILD)/tb_thetalin_serial.vvp
	vvp -n $< > $(BUILD)/logic.log 2>&1 || true
	grep -E "^(failures|unknown_outputs) = [0-9]+$$|^[0-9]+ passed, [0-9]+ failed$$" $(BUILD)/logic.log
	grep -q "^failures = [0-9][0-9]*$$" $(BUILD)/logic.log
	grep -q "^unknown_outputs = [0-9][0-9]*$$" $(BUILD)/logic.log

# register through the stock OpenROAD flow, results in build/flow
flow-bench: $(VENV_READY)
	$(PYTHON) flow/flow_bench.py

pytest: $(VENV_READY)
	$(PYTHON) -m pytest -q tests/python

signoff: rtl layout extracted model $(VENV_READY)
	@for config in $(CHECKED); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: rtl layout extracted model pytest logic-bench signoff

clean:
	rm -rf build
