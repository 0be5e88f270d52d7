# ==============================================================================
# Makefile             build, benches and tests of kotep
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/kotep.toml
TYPICAL := tt_27C_1v80
CELLS   := osc_core osc_steer cml_buf cml_latch cml2cmos tspc_div2 div8 pfd cpump lpf bias peak_det amp_cmp shift_cmp
BUILD   := build

.PHONY: all deps build test unit signoff pending lock lock-typical loop-behavioural loop-whole osc-drift crossings startup flag-cold rc-compare tank-fingers tank-groups bench clean rtl model flow noise-plot

all: build rtl model

# ------------------------------------------------------------------------------
# Python packages and netlist
# ------------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

build: $(BUILD)/netlist/kotep.spice

$(BUILD)/netlist/kotep.spice: $(addprefix circuits/,$(addsuffix .spice,$(CELLS))) circuits/vco.spice circuits/spine.spice circuits/pll.spice tools/netlist.py
	$(PYTHON) tools/netlist.py $@ $(CELLS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: deps build rtl model extracted npc-check unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

# The core's configuration runs beside the PLL's, whose faults leave cores
# idle; its log is printed when both have ended. Every ngspice run takes a
# machine slot (benches/spicelib.py), so the two never run more simulations
# at once than there are cores. Both share one run cache, emptied for each
# run (benches/runcache.py), so a deck that several benches, a fault's copy
# or the two configurations write alike runs once. signoff starts the PLL's
# benches in the order of their rows, which puts the loop bench, the longest
# chain of runs, behind the spine's 39 samples, so it is given half again
# as many benches as cores, and the loop starts while the samples run.
signoff:
	@mkdir -p $(BUILD)/logs
	@cache=$$(mktemp -d "$${TMPDIR:-/tmp}/kotep-runs.XXXXXX") || exit 1; \
	export KOTEP_RUN_CACHE=$$cache; \
	echo "signoff/osc_core.toml: started $$(date +%T), log in $(BUILD)/logs/osc_core.log"; \
	$(SIGNOFF) run signoff/osc_core.toml > $(BUILD)/logs/osc_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run -j $$(( 3 * $$(nproc) / 2 )) $(CONFIG); whole=$$?; \
	wait $$core; part=$$?; \
	echo "signoff/osc_core.toml: ended $$(date +%T) with exit code $$part"; \
	cat $(BUILD)/logs/osc_core.log; \
	rm -rf "$$cache"; \
	test $$whole -eq 0 && test $$part -eq 0

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

.PHONY: flow

flow:
	bash flow/run.sh $(BUILD)/flow

# phase noise by source from the noise bench of the last whole run
noise-plot:
	$(PYTHON) tools/plot_noise.py $(BUILD)/signoff/kotep/spec doc/plots/phase_noise_ss.png

# ------------------------------------------------------------------------------
# Calibration logic: lint and synthesis
# ------------------------------------------------------------------------------

VERILATOR ?= verilator
YOSYS     ?= yosys
IVERILOG  ?= iverilog
VVP       ?= vvp
RTL       := $(wildcard rtl/*.sv)

.PHONY: reset-test cal-smoke

rtl: $(RTL) rtl/synth.ys
	mkdir -p $(BUILD)/rtl
	$(VERILATOR) --lint-only -Wall --top-module kotep_cal $(wildcard rtl/lint.vlt) $(RTL)
	$(YOSYS) -q -l $(BUILD)/rtl/synth.log -s rtl/synth.ys

reset-test: tb/reset_tb.sv $(RTL)
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $(BUILD)/rtl/reset_tb tb/reset_tb.sv $(RTL)
	$(VVP) -n $(BUILD)/rtl/reset_tb

cal-smoke: tb/cal_smoke_tb.sv $(RTL)
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $(BUILD)/rtl/cal_smoke_tb tb/cal_smoke_tb.sv $(RTL)
	$(VVP) -n $(BUILD)/rtl/cal_smoke_tb

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------

VERILATOR    ?= verilator
MODEL_BLOCKS := kotep_params kotep_osc kotep_divider kotep_pfd kotep_filter \
                kotep_amp_sense kotep_mode_latch kotep_vctl_flags kotep_model
MODEL_SV     := $(addprefix model/,$(addsuffix .sv,$(MODEL_BLOCKS)))
MODEL_RTL    := $(wildcard rtl/*.sv)
# The model alone waives two warning groups: WIDTH, because its print and
# formula helpers take int arguments from 4-bit codes and flags, and
# VARHIDDEN, for a local frequency beside the oscillator function of that name.
# The logic itself is linted with nothing waived by the rtl target.
MODEL_FLAGS  := --binary --timing -O2 --timescale 1ps/1ps --top-module kotep_model \
                -Wno-fatal -Wno-WIDTH -Wno-VARHIDDEN -j 2 \
                -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"

model: $(BUILD)/model/kotep_model

$(BUILD)/model/kotep_model: $(MODEL_SV) $(MODEL_RTL)
	@test -f rtl/kotep_cal.sv || { echo "model: rtl/kotep_cal.sv is missing"; exit 1; }
	mkdir -p $(BUILD)/model
	$(VERILATOR) $(MODEL_FLAGS) -Mdir $(BUILD)/model/obj -o kotep_model $(MODEL_SV) $(MODEL_RTL) > $(BUILD)/model/build.log 2>&1 \
	    || { tail -40 $(BUILD)/model/build.log; exit 1; }
	cp $(BUILD)/model/obj/kotep_model $@

# ------------------------------------------------------------------------------
# Main job: the transistor loop at the typical corner
# ------------------------------------------------------------------------------

lock-typical: deps build model extracted
	SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) bash tools/lock_typical.sh

bench: build extracted
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),$(TYPICAL))

loop-behavioural:
	$(PYTHON) benches/loop_behavioural.py $(BUILD)/behavioural

osc-drift:
	$(PYTHON) tools/osc_drift.py $(BUILD)/drift

crossings:
	$(PYTHON) tools/crossings.py $(BUILD)/crossings

# start-up mode over mismatch samples in both enable orders, about 15
# CPU-minutes a sample
startup: build extracted
	$(SIGNOFF) run sweeps/startup.toml

# vctl flags at ss, -40 C and 1.71 V with high and with low passives
flag-cold: build
	$(SIGNOFF) run sweeps/flag_cold.toml

loop-whole:
	$(PYTHON) tools/run_whole.py $(BUILD)/whole

# drawn core with Magic's resistive extraction beside the capacitance-only one
rc-compare: extracted
	$(PYTHON) tools/rc_compare.py $(BUILD)/rc_compare

# settled gate fingers against segmented ones, one device of each kind at tt
tank-fingers: extracted
	$(PYTHON) benches/tank_view.py fingers $(BUILD)/tank_fingers

# each net group's share of the loss that the settled resistive view adds,
# and the tank figures at each step of the view's settling
tank-groups: extracted
	$(PYTHON) tools/tank_groups.py $(BUILD)/tank_groups

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The kit's KLayout PCells need gdsfactory, which fails with them from 9.x on,
# so the layout runs in its own venv with 8.5.0 pinned.

PYTHON_EXE   ?= python3
LAYOUT_VENV  := $(BUILD)/layout/venv
LAYOUT_GDS   := $(BUILD)/layout/osc_core.gds
LAYOUT_PLOT  := doc/plots/osc_core_layout.png

.PHONY: layout extracted layout-plot npc-check

layout: $(LAYOUT_VENV)/installed
	$(LAYOUT_VENV)/bin/python layout/osc_core.py $(LAYOUT_GDS)

$(LAYOUT_VENV)/installed:
	rm -rf $(LAYOUT_VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_VENV)/bin/pip install --quiet --disable-pip-version-check gdsfactory==8.5.0
	touch $@

# Magic's extraction has every finger as a device, so the benches simulate a
# copy with the fingers merged, which signoff takes as the core's own
# extraction and matches against the schematic.
LAYOUT_PEX   := $(BUILD)/layout/osc_core.pex.spice

extracted: layout
	$(SIGNOFF) extract -D pex= signoff/osc_core.toml osc_core
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/osc_core.spice $(LAYOUT_PEX)

# The kit's rule licon.15, the nitride poly cut 0.1 um around each poly
# contact, which signoff's design rule checks leave out
npc-check: layout
	$(PYTHON) tools/npc_check.py $(LAYOUT_GDS) osc_core

layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py $(LAYOUT_GDS) $(LAYOUT_PLOT)

clean:
	rm -rf $(BUILD)
