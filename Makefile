# Sampling-clock PLL

PYTHON ?= python3
CORNER ?= tt

.PHONY: all kit setup test loop ring ring_temperature prescaler divider duty pump startup vhold resistor handover signoff plots layout clean

all: kit

kit: build/kit/sky130_fd_sc_hd.spice

build/kit/sky130_fd_sc_hd.spice: kit/cells.txt kit/extract.sh
	kit/extract.sh

# drawn blocks: one script a cell, GDS under build/gds
LAYOUT_CELLS = $(basename $(notdir $(filter-out layout/kit.py layout/plot.py,$(wildcard layout/*.py))))
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p $(@D)
	$(PYTHON) $< $@

# a PNG of each drawn block, committed in doc/plots
.PHONY: layout-plots
layout-plots: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON) layout/plot.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done

# packages, then everything the main job reads: kit cells, drawn blocks, the model
.PHONY: packages
setup: packages
	$(MAKE) kit layout model

packages:
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
loop: model
loop ring ring_temperature prescaler divider duty pump startup vhold resistor handover: kit
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# The whole loop on transistors for 1.6 us after the step, outside CI: about
# 25 minutes a corner. CI runs the split of the loop bench instead. CORNER may
# list several, as tt,ss,ff; the runs go to a folder of their own.
.PHONY: loop-full
loop-full: kit model
	LOOP_RUN=full signoff sim signoff/pll.toml loop --corner $(CORNER) --out build/signoff/pll.sim.loop-full

signoff: kit model
	signoff run signoff/pll.toml

# phase thresholds of the lock window at one corner
.PHONY: lock_window
lock_window: kit
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# logic bench around the model; lint and a synthesis that must hold no latch
.PHONY: logic rtl
logic:
	$(PYTHON) benches/logic.py

rtl:
	verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv --top pll_ctrl; synth -top pll_ctrl; select -assert-none t:*latch* t:*LATCH*; tee -o /dev/stdout stat"

# the logic through the stock OpenROAD flow; its run folder is build/flow/orfs
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

plots: kit
	$(PYTHON) doc/plots/make_plots.py

# The free ring's noise before its band filter: ring_vco of 543bb5c in the cells
# of a model bench run at tt (NOISE_RUN, or the newest in build/signoff), on that
# ring's committed tt parameters.
.PHONY: noise-before
noise-before: kit
	$(PYTHON) -m noise.replay build/noise_before --params model/params/tt.txt --before $(if $(NOISE_RUN),--run $(NOISE_RUN))
	$(PYTHON) doc/plots/make_plots.py --only noise_before

# real-number model and its testbenches; the package goes first, as do any RTL packages
VERILATOR ?= verilator
MODEL_FLAGS = --binary --timing --no-sched-zero-delay -O2 --build-jobs 2
MODEL_SOURCES = model/pll_model_pkg.sv $(filter-out model/pll_model_pkg.sv model/tb_%.sv,$(wildcard model/*.sv))
RTL_SOURCES = $(filter %_pkg.sv,$(wildcard rtl/*.sv)) $(filter-out %_pkg.sv,$(wildcard rtl/*.sv))

.PHONY: model
model: build/model/tb_blocks build/model/tb_loop

build/model/tb_blocks: $(wildcard model/*.sv)
	mkdir -p build/model
	$(VERILATOR) $(MODEL_FLAGS) --top-module tb_blocks -Mdir build/model/tb_blocks.obj -o ../tb_blocks \
		$(MODEL_SOURCES) model/tb_blocks.sv

build/model/tb_loop: $(wildcard model/*.sv) $(wildcard rtl/*.sv)
	mkdir -p build/model
	$(VERILATOR) $(MODEL_FLAGS) --top-module tb_loop -Mdir build/model/tb_loop.obj -o ../tb_loop \
		$(MODEL_SOURCES) model/tb_loop.sv $(RTL_SOURCES)

# bring-up driver, compiled alone as a bare-metal part would, linked into a Verilator harness
FIRMWARE_CFLAGS = -std=c11 -Wall -Wextra -Werror -O2
FIRMWARE_SOURCES = firmware/harness_top.sv firmware/harness.cpp

.PHONY: firmware
firmware: build/firmware/harness

build/firmware/pll.o: firmware/pll.c firmware/pll.h
	mkdir -p build/firmware
	gcc $(FIRMWARE_CFLAGS) -c firmware/pll.c -o $@

# Verilator's own make does not see the driver's object change, so the old harness goes first.
build/firmware/harness: build/firmware/pll.o $(FIRMWARE_SOURCES) firmware/pll.h $(wildcard model/*.sv) $(wildcard rtl/*.sv)
	rm -f $@
	$(VERILATOR) --cc --exe --build --timing --no-sched-zero-delay -O2 --build-jobs 2 \
		--top-module harness_top -Mdir build/firmware/harness.obj -o ../harness -CFLAGS -I$(CURDIR)/firmware \
		$(MODEL_SOURCES) $(RTL_SOURCES) $(FIRMWARE_SOURCES) $(CURDIR)/build/firmware/pll.o

# the model's parameter sets, fitted by the model bench at each corner
.PHONY: model-params
model-params: kit model
	mkdir -p model/params
	# rows held to tt alone are judged at every corner here and may read missed
	-signoff sim signoff/pll.toml model --corner tt,ss,ff
	for corner in tt ss ff; do \
	  run=build/signoff/pll.sim.model/spec/model/$$corner; \
	  test -s $$run/params.txt || { echo "model-params: the model bench left no params.txt at $$corner" >&2; exit 1; }; \
	  { echo "# Generated by make model-params from the model bench at corner $$corner; do not edit."; \
	    cat $$run/params.txt; } > model/params/$$corner.txt; \
	done

# the logic bench's sets at the crossings, outside CI; the model bench's rows may read missed there
CROSSING_SETS = ss_cold ff_hot_low ss_low_rc ff_high_rc ss_cold_low_rc
.PHONY: model-params-crossings
model-params-crossings: kit model
	mkdir -p model/params build/crossings
	for corner in $(CROSSING_SETS); do \
	  signoff sim crossings/crossings.toml model --corner $$corner --samples 0 \
	    --out build/crossings/model-$$corner > build/crossings/model-$$corner.log 2>&1 & \
	done; wait
	for corner in $(CROSSING_SETS); do \
	  run=build/crossings/model-$$corner/spec/model/$$corner; \
	  test -s $$run/params.txt || { echo "model-params-crossings: the model bench left no params.txt at $$corner" >&2; exit 1; }; \
	  { echo "# Generated by make model-params-crossings from the model bench at crossing $$corner; do not edit."; \
	    cat $$run/params.txt; } > model/params/$$corner.txt; \
	done

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_BENCHES ?= ring ring_temperature prescaler divider duty pump lock_window vhold startup
.PHONY: crossings
crossings: kit model
	$(PYTHON) crossings/run.py $(CROSSING_BENCHES)

clean:
	rm -rf build
