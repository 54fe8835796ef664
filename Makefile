PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/yellow_ramp.toml
RTL := rtl/gray_counter.sv rtl/capture.sv rtl/trim_search.sv rtl/sequencer.sv rtl/channel_logic.sv
MODEL := model/analog_model.sv model/sampler.sv model/ramp.sv model/comparator.sv model/reference.sv model/channel_model.sv
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build layout test test-python test-rtl capture crossings signoff check clean

all: build

# LOGIC
build: build/rtl/channel_cosim.vvp build/logic/channel_logic.spice build/gds/array.gds

build/rtl/channel_cosim.vvp: $(RTL) benches/channel_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s channel_cosim -o $@ $(RTL) benches/channel_cosim.sv

build/logic/channel_logic.v: $(RTL) flow/synth.ys
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log flow/synth.ys

build/logic/channel_logic.spice: build/logic/channel_logic.v tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py build/logic/channel_logic.v $(STDCELLS)/spice/sky130_fd_sc_hd.spice $@

# LAYOUT
layout: build/gds/array.gds

build/gds/array.gds: layout/array.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl </dev/null >build/gds/array.log 2>&1 || (tail -20 build/gds/array.log; exit 1)
	test -s $@

# TESTS
test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: $(RTL) $(MODEL) benches/logic_tb.sv benches/logic.py
	mkdir -p build/logic_bench
	SIGNOFF_DIR=build/logic_bench $(PYTHON) benches/logic.py >build/logic_bench/summary.txt; status=$$?; \
	  cat build/logic_bench/summary.txt; test $$status -eq 0 && grep -qx 'failures = 0' build/logic_bench/summary.txt

# MAIN JOB
capture: build
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	cat build/signoff/yellow_ramp.sim.channel/spec/channel/tt/command.log
	$(PYTHON) tools/plot_capture.py build/signoff/yellow_ramp.sim.channel/spec/channel/tt doc/capture_tt.png

# CROSSINGS
# Each block's shortest bench once at each crossing of the ranges, outside CI; writes doc/crossings.md.
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_hot_passives_low ff_cold_passives_high
CROSSING_BENCHES := startup delay ramp reference bandwidth channel

crossings: build
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$corner >build/crossings/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) tools/crossings_table.py build/crossings $(CROSSINGS) >build/crossings/crossings.md
	cp build/crossings/crossings.md doc/crossings.md

# SIGN-OFF
# Three configurations at the same time: the array alone, extracted with resistance; the channel's capture
# under mismatch, whose long runs must start at once; and the channel. Each log is printed whole at the end.
# Each ngspice run of the channel, and of the array's characterisation, holds about 1.5 GB, so the three
# share eleven runs at a time (about 17 GB of this machine's 24 GB).
ARRAY_CONFIG := signoff/array.toml
MISMATCH_CONFIG := signoff/channel_mismatch.toml

signoff: build
	mkdir -p build/logs
	$(SIGNOFF) run -j 2 $(ARRAY_CONFIG) >build/logs/signoff_array.log 2>&1 & array=$$!; \
	$(SIGNOFF) run -j 3 $(MISMATCH_CONFIG) >build/logs/signoff_mismatch.log 2>&1 & mismatch=$$!; \
	$(SIGNOFF) run -j 6 $(CONFIG) >build/logs/signoff_channel.log 2>&1; channel=$$?; \
	wait $$array; array=$$?; wait $$mismatch; mismatch=$$?; \
	cat build/logs/signoff_array.log build/logs/signoff_mismatch.log build/logs/signoff_channel.log; \
	test $$array -eq 0 -a $$mismatch -eq 0 -a $$channel -eq 0

check: build test signoff

clean:
	rm -rf build
