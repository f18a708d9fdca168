# ------------------------------------------------------------------------------
# Makefile    Virtrim build, tests and sign-off
# ------------------------------------------------------------------------------

SHELL := /bin/bash

NGSPICE   ?= ngspice
VERILATOR ?= verilator
YOSYS     ?= yosys

# ngspice's script folder: holds vlnggen and src/ (the d_cosim shim sources).
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts)

ROOT      := $(abspath .)
RTL_CTRL  := $(ROOT)/rtl/cal_solve_pkg.sv $(ROOT)/rtl/cal_engine.sv $(ROOT)/rtl/sar_ctrl.sv
RTL_COSIM := $(ROOT)/rtl/virtrim_cosim.sv
COSIM_DIR := $(ROOT)/build/cosim
COSIM_SO  := $(COSIM_DIR)/virtrim_cosim.so

# Verilator options for the cosim model.  --x-initial 0 starts every register
# at 0, which sar_ctrl encodes as its idle levels (DR7).
COSIM_VFLAGS := --top-module virtrim_cosim --x-initial 0 -j 0

# The d_cosim calibration bench (benches/cosim_calibration.sp) runs the same
# wrapper with a behavioural core beside it in one library, built with the
# same options.
TB_CORE     := $(ROOT)/tb/cosim_calibration.sv $(ROOT)/tb/cosim_core.sv
CORE_SO     := $(COSIM_DIR)/cosim_calibration.so
CORE_VFLAGS := --top-module cosim_calibration --x-initial 0 -j 0

# Flags from the environment must not reach the C++ build (no -march=native).
CLEAN_ENV := env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u OPT \
             -u OPT_FAST -u OPT_SLOW -u OPT_GLOBAL

.PHONY: all cosim layout layout-png lint unit converter signoff test clean

all: cosim layout

# ------------------------------------------------------------------------------
# cosim
# ------------------------------------------------------------------------------
# vlnggen's C++ shim reads and writes port bits with (1 << i), an int, which
# is wrong for bits 31 and up, and the output vector has 57 bits. The build
# copies the shim, makes those shifts 64-bit, and puts the copy first on
# ngspice's sourcepath through a .spiceinit in the build folder.
cosim: $(COSIM_SO)

# $(call VLNGGEN,folder,options and sources,library) runs vlnggen in folder,
# which holds the .spiceinit, and moves what it built to library. vlnggen
# names its output after a *.v source; with *.sv it writes ".so".
VLNGGEN = cd $(1) && $(CLEAN_ENV) $(NGSPICE) vlnggen -- $(2) < /dev/null > vlnggen.log 2>&1 \
            || { cat vlnggen.log; exit 1; }; \
          test -f .so || { cat vlnggen.log; echo "cosim: vlnggen made no library in $(1)"; exit 1; }; \
          grep -q 'shim/src/verilator_shim.cpp' vlnggen.log \
            || { echo "cosim: vlnggen did not use the patched shim in $(1)"; exit 1; }; \
          mv .so $(3) && echo "cosim: built $(3)"

$(COSIM_SO): $(RTL_CTRL) $(RTL_COSIM) $(TB_CORE)
	@test -x "$$(command -v $(NGSPICE))" || { echo "cosim: $(NGSPICE) not found"; exit 1; }
	@test -f "$(NGSPICE_SCRIPTS)/vlnggen" || { echo "cosim: no vlnggen in $(NGSPICE_SCRIPTS)"; exit 1; }
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/shim $(COSIM_DIR)/core
	cp -r $(NGSPICE_SCRIPTS)/src $(COSIM_DIR)/shim/src
	sed -i 's/(1 << /(1ULL << /g' $(COSIM_DIR)/shim/src/verilator_shim.cpp
	@if grep -q '(1 << ' $(COSIM_DIR)/shim/src/verilator_shim.cpp || \
	    ! grep -q '(1ULL << ' $(COSIM_DIR)/shim/src/verilator_shim.cpp; then \
	  echo "cosim: the shim in $(NGSPICE_SCRIPTS)/src has changed; check the patch"; exit 1; fi
	echo 'set sourcepath = ( $(COSIM_DIR)/shim $(NGSPICE_SCRIPTS) )' > $(COSIM_DIR)/.spiceinit
	cp $(COSIM_DIR)/.spiceinit $(COSIM_DIR)/core/
	$(call VLNGGEN,$(COSIM_DIR),$(COSIM_VFLAGS) $(RTL_COSIM) $(RTL_CTRL),$(COSIM_SO))
	$(call VLNGGEN,$(COSIM_DIR)/core,$(CORE_VFLAGS) $(TB_CORE) $(RTL_COSIM) $(RTL_CTRL),$(CORE_SO))

# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------
# The kit's PCells need KLayout's Python module, which $(PYTHON_EXE) has.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	@$(KLAYOUT_PYTHON) -c 'import klayout.db' || { echo "layout: $(KLAYOUT_PYTHON) has no klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/core.py

layout-png: layout
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds/comparator.gds doc/comparator_layout.png
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds/driver3.gds doc/driver3_layout.png

# ------------------------------------------------------------------------------
# lint
# ------------------------------------------------------------------------------
lint:
	$(VERILATOR) --lint-only -Wall --top-module sar_ctrl $(RTL_CTRL)
	$(VERILATOR) --lint-only -Wall --top-module virtrim_cosim $(RTL_COSIM) $(RTL_CTRL)
	$(VERILATOR) --lint-only -Wall --top-module cosim_calibration $(TB_CORE) $(RTL_COSIM) $(RTL_CTRL)

# ------------------------------------------------------------------------------
# flow
# ------------------------------------------------------------------------------
# Stock OpenROAD flow of the controller, timed at the slow and fast corners
.PHONY: flow

flow:
	python3 tools/flow_bench.py --out build/flow

# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------
# Real-number model of the analog path around the controller, clocked by a C++
# main without --timing. -fno-localize is needed because Verilator 5.046 moves
# a cdac's random state into its draw block and then splits that block into
# functions that each start the state at zero.
MODEL_DIR     := $(ROOT)/build/model
MODEL_BLOCKS  := $(addprefix $(ROOT)/model/,driver3.sv beta_ladder.sv top_ground.sv \
                 bootstrap_switch.sv cdac.sv comparator.sv virtrim_model.sv model_tb.sv)
MODEL_CTRL    := $(ROOT)/build/elaborated/sar_ctrl.v
MODEL_SOURCES := $(ROOT)/model/model_pkg.sv $(MODEL_CTRL) $(MODEL_BLOCKS) $(ROOT)/model/model_main.cpp
MODEL_VFLAGS  := --cc --exe -O3 --x-initial 0 -fno-localize --timescale 1ns/1ps \
                 --top-module model_tb -o Vmodel_tb

# The C++ is built twice. The first build records a profile over one draw at
# typical, and the second is optimised with it and inlined across files at link
# time. The training parameters are a copy of a typical block run and steer the
# profile only. Neither build relaxes floating point, so every output stays
# byte for byte the same.
MODEL_TRAINING := $(ROOT)/model/training_parameters.txt
MODEL_OPT      := -O3 -flto=2 -fno-semantic-interposition
MODEL_GENERATE := -fprofile-generate -fprofile-update=single
MODEL_USE      := -fprofile-use -fprofile-partial-training -Wno-missing-profile
MODEL_MAKE      = $(CLEAN_ENV) $(MAKE) -C $(MODEL_DIR) -f Vmodel_tb.mk Vmodel_tb \
                  OPT_FAST="$(MODEL_OPT) $(1)" OPT_GLOBAL="$(MODEL_OPT) $(1)" \
                  LDFLAGS="$(MODEL_OPT) $(1)" > $(MODEL_DIR)/$(2).log 2>&1 \
                  || { cat $(MODEL_DIR)/$(2).log; exit 1; }

.PHONY: model model-cases

model: $(MODEL_DIR)/Vmodel_tb

# The model's controller is the RTL as the flow's synthesis front end reads it
# (read_slang with the arguments that the flow's synthesis script gives it), written
# back as word-level Verilog. Simulators and front ends can read one line of
# RTL differently, and the model must calibrate as the built controller does.
# The testbench's taps are kept, and pmuxtree makes the netlist quicker to
# simulate.
SLANG_ARGS := -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top sar_ctrl
MODEL_TAPS := */w:win_done */w:win_m */w:win_ok */w:hits

$(MODEL_CTRL): $(RTL_CTRL)
	mkdir -p $(dir $@)
	TMPDIR=/tmp $(YOSYS) -q -l $(dir $@)yosys.log -p "read_slang $(SLANG_ARGS) $(RTL_CTRL); \
	  setattr -unset init; setattr -set keep 1 $(MODEL_TAPS); \
	  proc; opt -full; pmuxtree; opt -full; bwmuxmap; opt_clean; write_verilog -noattr $@" \
	  || { rm -f $@; exit 1; }

$(MODEL_DIR)/Vmodel_tb: $(MODEL_SOURCES) $(MODEL_TRAINING) $(ROOT)/model/elaborated.vlt
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)/training
	$(CLEAN_ENV) $(VERILATOR) $(MODEL_VFLAGS) -Mdir $(MODEL_DIR) $(ROOT)/model/elaborated.vlt \
	  $(MODEL_SOURCES) > $(MODEL_DIR)/verilate.log 2>&1 \
	  || { cat $(MODEL_DIR)/verilate.log; exit 1; }

	$(call MODEL_MAKE,$(MODEL_GENERATE),build_training)
	cd $(MODEL_DIR)/training && ../Vmodel_tb +params=$(MODEL_TRAINING) +out=. +draws=1 +seed=1 \
	  +half_periods=20000000 > model.log 2>&1 || { cat model.log; exit 1; }

	cd $(MODEL_DIR) && rm -f Vmodel_tb *.o *.a *.gch
	$(call MODEL_MAKE,$(MODEL_USE),build)
	@echo "model: built $@"

# Review cases at typical, 20 draws each, into build/model_cases.txt. The spec
# rows stay unmeasured in this mode, so signoff's status is not the result.
# The table is, and a case without figures fails the target.
MODEL_CONFIG ?= signoff/virtrim.toml

model-cases: model layout
	rm -f build/model_cases.txt
	-MODEL_CASES=$(ROOT)/build/model_cases.txt signoff sim $(MODEL_CONFIG) model \
	  --corner typical --out build/model_cases
	@test -s build/model_cases.txt || { echo "model-cases: no table written"; exit 1; }
	@cat build/model_cases.txt
	@! grep -q 'not computed' build/model_cases.txt || { echo "model-cases: a case has no figures"; exit 1; }

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

unit:
	python3 -m pytest -q tests

converter: cosim layout model
	signoff sim signoff/virtrim.toml converter --corner typical

# One run a core that this process may use, at most four, so two on a
# two-core machine. Four fill eight cores, since the converter's transients,
# the model's draws and the flow each take two at once. More runs at once
# cost more CPU time a run through shared caches (six gave 7% more than two).
SIGNOFF_JOBS ?= $(shell n=$$(nproc 2> /dev/null || echo 1); \
                  if [ "$$n" -gt 4 ]; then n=4; fi; if [ "$$n" -lt 1 ]; then n=1; fi; echo $$n)

signoff: cosim layout model
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(SIGNOFF_JOBS) || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: lint unit signoff

# ------------------------------------------------------------------------------
# sweeps outside CI
# ------------------------------------------------------------------------------
# The shortest bench of each block at the corner crossings, once outside CI.
# Run with make -j; each pair of corner and bench is one single-thread run.
CROSSINGS       := ff_low_hot ss_high_cold ss_low_hot ff_slow_passives ss_fast_passives
CROSSING_BENCHES := sampling switch_stress hold_error comparator_noise comparator_offset carry power
CROSSING_RUNS   := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),crossing-$(corner)-$(bench)))

.PHONY: crossings step-check $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): cosim layout
	@mkdir -p build/crossings; run=$(@:crossing-%=%); \
	corner=$$(echo $$run | sed -E 's/-[a-z_]+$$//'); bench=$${run#$$corner-}; \
	signoff sim sweeps/sweeps.toml $$bench --corner $$corner --samples 0 \
	  --out build/crossings/$$corner/$$bench > build/crossings/$$corner-$$bench.log 2>&1 \
	  || echo "crossing $$corner $$bench: run failed"; \
	tail -n 2 build/crossings/$$corner-$$bench.log

# Comparator trip point against the transient step control of the frame benches
step-check: cosim layout
	signoff sim sweeps/sweeps.toml step_check --corner typical --out build/step_check

# ------------------------------------------------------------------------------
# datasheet curves
# ------------------------------------------------------------------------------
# The model bench at typical, one draw of it again without calibration, and
# the comparator noise at six common modes at each corner. Needs matplotlib.
DATASHEET := build/datasheet
NOISE_CORNERS := slow_cold typical fast_hot

.PHONY: datasheet-plots

datasheet-plots: model layout-png
	python3 -c 'import matplotlib' || python3 -m pip install --quiet matplotlib
	mkdir -p $(DATASHEET)
	signoff sim signoff/virtrim.toml model --corner typical --out $(DATASHEET)/model > $(DATASHEET)/model.log 2>&1
	python3 tools/datasheet_plots.py deck $(DATASHEET)/comparator_noise_cm.sp
	for corner in $(NOISE_CORNERS); do \
	  signoff sim sweeps/datasheet.toml noise_cm --corner $$corner \
	    --out $(DATASHEET)/noise_$$corner > $(DATASHEET)/noise_$$corner.log 2>&1 || exit 1; \
	done
	python3 tools/datasheet_plots.py plot $(DATASHEET)/model/spec/model/typical $(DATASHEET)/noise

# ------------------------------------------------------------------------------
# clean
# ------------------------------------------------------------------------------
clean:
	rm -rf build
