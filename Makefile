# ============================================================================
# Makefile   tests, sign-off and design runs of sutchoprfdet
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test layout extracted signoff pending channel rf_long span temperature crossings logic logic_verilator search_study

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# tests, then sign-off of every configuration
check: test layout extracted signoff pending

test:
	$(PYTHON) -m pytest -q

# drawn core: GDS, then Magic's full DRC and the kit's KLayout deck
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	layout/drc_klayout.sh build/layout/core.gds core

# extracted core with its fingers merged, for the RF benches
extracted: layout
	$(SIGNOFF) extract signoff/core.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice \
	  --unit=sky130_fd_pr__nfet_01v8_lvt=20 --unit=sky130_fd_pr__pfet_01v8_lvt=4

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# whole channel at the typical corner, figures printed
channel:
	$(SIGNOFF) sim signoff/sutchoprfdet.toml channel --corner tt

# RF transients in their long forms for the datasheet: 10 us at 10 ps for the
# sensitivity and the model's transient, 10 ps for the channel
RF_JOBS ?= 3

rf_long: extracted
	$(SIGNOFF) sim signoff/sutchoprfdet.toml sensitivity channel model --corner tt,slow,fast \
	  --at rf_long=1 -j $(RF_JOBS) --out build/rf_long

# passives crossed against the transistor corners, once outside CI
CROSSED := slow_passives_low,fast_passives_high

crossings: extracted
	$(SIGNOFF) sim signoff/crossings/passives.toml detector s11 startup nonoverlap loop noise sensitivity channel \
	  --corner $(CROSSED) --samples 0 --out build/crossings
	$(SIGNOFF) sim signoff/crossings/passives.toml offset --corner $(CROSSED) --samples 10 --out build/crossings_offset

# model over input power at each corner, extracted transistors at tt
SWEEPS      := signoff/sweeps/sweeps.toml
SPAN_POINTS := -45,-35,-25,-20,-15
TEMPS       := -40,0,27,70,85
SWEEP_JOBS  ?= 2

span: extracted
	rm -rf build/span
	-$(SIGNOFF) sim $(SWEEPS) model_wide --corner tt --at temp=27 --out build/span/model_tt
	-$(SIGNOFF) sim $(SWEEPS) model_wide --corner slow --at temp=0 --out build/span/model_slow
	-$(SIGNOFF) sim $(SWEEPS) model_wide --corner fast --at temp=70 --out build/span/model_fast
	-$(SIGNOFF) sim $(SWEEPS) point --corner tt --at prf_dbm=$(SPAN_POINTS) -j $(SWEEP_JOBS) --out build/span/points
	$(PYTHON) doc/sweeps.py span build/span doc/span.csv doc/span.png

# model and amplifier from -40 to 85 C at each corner, drift of the detector
temperature: extracted
	rm -rf build/temperature
	-$(SIGNOFF) sim $(SWEEPS) model_wide --corner tt,slow,fast --at temp=$(TEMPS) -j $(SWEEP_JOBS) --out build/temperature/model
	-$(SIGNOFF) sim signoff/sutchoprfdet.toml loop --corner tt,slow,fast --at temp=$(TEMPS) -j $(SWEEP_JOBS) --out build/temperature/blocks
	-$(SIGNOFF) sim signoff/sutchoprfdet.toml drift --corner tt,slow,fast -j $(SWEEP_JOBS) --out build/temperature/drift
	-$(SIGNOFF) sim signoff/sutchoprfdet.toml drift_transient --corner tt --out build/temperature/drift_transient
	-$(SIGNOFF) sim signoff/sutchoprfdet.toml drift_transient_25dbm --corner tt --out build/temperature/drift_transient_25dbm
	$(PYTHON) doc/sweeps.py temperature build/temperature doc/temperature.csv doc/temperature.png \
	  --error doc/temperature_error.csv doc/temperature_error.png \
	  --drift doc/temperature_drift.csv doc/temperature_drift.png \
	  --transistors doc/drift_transient.csv

# offset search logic: the command bench, then the same testbench under
# Verilator (two-state, so its unknown-output checks are void there)
logic:
	$(SIGNOFF) sim signoff/sutchoprfdet.toml logic --out build/logic

logic_verilator:
	$(PYTHON) -m sutchoprfdet.cal_cases build/cal_logic_cases.txt
	verilator --binary --timing -j 3 -Wno-fatal -Wno-lint -Wno-style --top-module cal_logic_tb \
	  -Mdir build/verilator tests/logic/cal_logic_tb.sv rtl/cal_logic.sv
	build/verilator/Vcal_logic_tb +cases=build/cal_logic_cases.txt

# Monte Carlo of the offset search's calibrated error, linear and filtered
search_study:
	$(PYTHON) doc/search_study.py
