# ============================================================================
# Makefile    gigrx build, run and test
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
VENV     := build/venv
HOST_PYTHON := $(shell command -v python3)
PYTHON   := $(VENV)/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/gigrx.toml
CELLS    := gigrx_bias gigrx_reference gigrx_tia_core gigrx_tia_replica \
            gigrx_slicer gigrx_injector gigrx_range gigrx_level \
            gigrx_powerup gigrx_ambient gigrx_clamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/rtl/gigrx_seq.vvp
SEQ_PROBE := build/rtl/gigrx_seq_probe.vvp
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
comma    := ,

.PHONY: all build netlists rtl design noise-budget test clean venv

# The project's Python packages go into a virtual environment, because a
# distribution's own python3 refuses pip (PEP 668). Its bin comes first on
# PATH, so the command benches that signoff starts as python3 run there too.
export PATH := $(abspath $(VENV))/bin:$(PATH)

# ----------------------------------------------------------------------------
# Receiver at typical
# ----------------------------------------------------------------------------

all: build
	signoff sim $(CONFIG) prbs --corner tt
	signoff sim $(CONFIG) tia_ac --corner tt

build: venv netlists layout rtl

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem leaves the top cell commented out, so the subcircuit lines are
# restored and the trailing .end dropped for use as an include
build/xschem/%.spice: xschem/%.sch | build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem/raw \
	    --tcl 'set undo_type memory' $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/xschem/raw/$*.spice > $@

# the Icarus benches compile their own copies in their run folders
rtl: $(SEQUENCER) $(SEQ_PROBE)

$(SEQUENCER): rtl/gigrx_seq.sv | build/rtl
	iverilog -g2012 -o $@ $<

# the channel bench runs the sequencer inside a wrapper that shows its
# compare count
$(SEQ_PROBE): rtl/gigrx_seq_probe.sv rtl/gigrx_seq.sv | build/rtl
	iverilog -g2012 -s gigrx_seq_probe -o $@ $^

build/xschem build/rtl $(HOME)/.xschem:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout

# always redrawn, because it takes seconds and a stale GDS would hide a script change
layout: build/xschem/gigrx_tia_core.spice
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/gigrx_tia_core.py $< build/layout/gigrx_tia_core.gds

# ----------------------------------------------------------------------------
# Sequencer flow
# ----------------------------------------------------------------------------

.PHONY: flow

# ORFS from the RTL through routing and extraction, then slack at the slow
# and fast corners
flow:
	flow/run.sh build/flow

# ----------------------------------------------------------------------------
# Verilog-A model of the TIA
# ----------------------------------------------------------------------------

MODEL := build/model/gigrx_tia.osdi

build: $(MODEL)

$(MODEL): model/gigrx_tia.va | build/model
	openvaf $< -o $@

build/model:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Design script and tests
# ----------------------------------------------------------------------------

design: build
	signoff sim $(CONFIG) design --corner tt

# noise budget by block at the corners of the noise document
NOISE_CORNERS := tt ss_hot ff_hot
NOISE_RUNS    := build/noise/spec/tia_noise

# The table is printed even when a noise row is missed, and the target then
# keeps the simulator's exit status.
noise-budget: build
	status=0; \
	signoff sim $(CONFIG) tia_noise -j 2 --out build/noise \
	    --corner $(subst $(eval) ,$(comma),$(NOISE_CORNERS)) || status=$$?; \
	$(PYTHON) -m gigrx.noise table --devices 5 $(NOISE_CORNERS:%=$(NOISE_RUNS)/%) && exit $$status

# ----------------------------------------------------------------------------
# Long records through the model, outside CI
# ----------------------------------------------------------------------------

LONG_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: long

# The records take the model's parameters and the noise from this target's
# own model_fit and tia_noise runs at each corner.
long: build
	signoff sim $(CONFIG) model_fit --corner $(LONG_CORNERS) -j 2 --out build/long/fit
	signoff sim $(CONFIG) tia_noise --corner $(LONG_CORNERS) -j 2 --out build/long/noise
	$(PYTHON) -m gigrx.longrecord --fit build/long/fit --noise build/long/noise \
	    --out build/long/records --osdi $(MODEL) -j 2

test: build
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Datasheet curves and characterisation, outside CI
# ----------------------------------------------------------------------------

ALL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
HIGH_PEAKS  := 0.5u,0.55u,0.6u,0.65u,1u,4u,10u,20u,30u
LOW_PEAKS   := 3u,4u,5u,6u,8u,30u,50u,100u
AMBIENTS    := 0,0.1u,0.2u,0.3u,0.4u,0.5u,0.6u
PD_CAPS     := 2.5p,3p,4p,5p,6p,8p,10p
JOBS        ?= 4

.PHONY: plots characterise

plots: build
	signoff sim $(CONFIG) tia_ac tia_noise prbs -j $(JOBS) --samples 0 --corner $(ALL_CORNERS) --out build/plots
	$(PYTHON) -m gigrx.plots build/plots/spec doc
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/gigrx_tia_core.gds doc/gigrx_tia_core_layout.png

characterise: build
	signoff sim benches/datasheet.toml range -j $(JOBS) --samples 0 --corner $(ALL_CORNERS) \
	    --at peak=$(HIGH_PEAKS) --out build/characterise/range
	signoff sim benches/datasheet.toml range -j $(JOBS) --samples 0 --corner $(ALL_CORNERS) \
	    --at gain_range=1 --at peak=$(LOW_PEAKS) --out build/characterise/low_range
	signoff sim benches/datasheet.toml range -j $(JOBS) --samples 0 --corner $(ALL_CORNERS) \
	    --at ambient=$(AMBIENTS) --out build/characterise/ambient
	signoff sim benches/datasheet.toml supply_ac -j $(JOBS) --samples 0 --corner $(ALL_CORNERS) \
	    --out build/characterise/supply
	signoff sim benches/datasheet.toml tia_ac -j $(JOBS) --samples 0 --corner $(ALL_CORNERS) \
	    --at cpd=$(PD_CAPS) --out build/characterise/photodiode | tee build/characterise/photodiode.log
	signoff sim benches/datasheet.toml op_modes -j $(JOBS) --samples 0 --corner $(ALL_CORNERS) \
	    --at state=0,1,2,3,4 --out build/characterise/op_modes | tee build/characterise/op_modes.log
	$(PYTHON) -m gigrx.characterise build/characterise/range/spec/range
	$(PYTHON) -m gigrx.characterise build/characterise/low_range/spec/range --reference 8u
	$(PYTHON) -m gigrx.characterise build/characterise/ambient/spec/range --parameter ambient
