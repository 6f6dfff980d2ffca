PYTHON ?= python3
# klayout.db comes with the EDA Python where there is one
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_RUN := build/signoff/klover_sigma.sim.modulator/spec/modulator/tt
WAKEUP_RUN := build/runs/wakeup_tt
CROSSINGS := crossings/klover_sigma_crossings.toml
CROSSING_CORNERS := fast_low_supply slow_high_supply slow_low_passives fast_high_passives
CROSSING_BENCHES := bias loop1 headroom switches noise loop2 comparator clocks
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

.PHONY: deps sim wakeup check test signoff coefficients crossings layout layout-rules picture model-parameters model-runs logic flow

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

sim: deps layout
	signoff sim signoff/klover_sigma.toml modulator --corner tt --samples 0
	$(PYTHON) -m klover.plot $(SIM_RUN)/modulator.dat build/modulator_tt.png \
		--title "modulator bench, tt, extracted ks_integrator1, +0.3 V DC"

wakeup: deps layout
	signoff sim signoff/klover_sigma.toml wakeup --corner tt --samples 0 -j 1 --out $(WAKEUP_RUN)
	$(PYTHON) -m klover.plot_wakeup $(WAKEUP_RUN)/spec/wakeup/tt/wakeup.dat doc/wakeup_tt.png \
		--title "wakeup bench, tt, extracted ks_integrator1, 0 V input"

test: deps
	$(PYTHON) -m pytest -q tests

layout:
	$(LAYOUT_PYTHON) layout/ks_integrator1.py build/layout/ks_integrator1.gds

# licon.8 and licon.15 of the kit's full deck, which signoff's DRC does not run (klover/layout_rules.py)
layout-rules: deps layout
	$(PYTHON) -m klover.layout_rules build/layout/ks_integrator1.gds build/layout_rules

picture: layout
	klayout -zz -rd gds=build/layout/ks_integrator1.gds -rd png=doc/ks_integrator1_layout.png -r layout/picture.py

# signoff starts its runs in the order of the rows, one a core, so the last of the nine long ones (six modulator,
# three agreement) would wait for the first to end; one run more than the cores starts it early
SIGNOFF_CORES ?= $(shell expr $$(nproc) + 1)

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_CORES) $$config || status=1; done; exit $$status

check: test layout-rules signoff

coefficients: deps
	$(PYTHON) -m klover.coefficients

# parameter sets of the model bench at tt and fast, copied into doc/ for the long runs
model-parameters: deps layout
	signoff sim signoff/klover_sigma.toml model --corner tt,fast --samples 0 --out build/model_parameters
	cp build/model_parameters/spec/model/tt/parameters.json doc/model_parameters_tt.json
	cp build/model_parameters/spec/model/fast/parameters.json doc/model_parameters_fast.json

# long model runs outside CI, on the fast corner's extracted set; writes doc/model_runs.rst and its two
# plots even when the sum check fails
MODEL_PARAMETERS ?= doc/model_parameters_fast.json
model-runs: deps
	$(PYTHON) -m klover.model_runs $(MODEL_PARAMETERS) build/model_runs doc

logic: deps
	$(PYTHON) -m klover.logic build/logic

# the flow and its reports go to build/flow, rebuilt from scratch
flow: deps
	$(PYTHON) -m klover.flow build

crossings: deps layout
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j2 $(CROSSING_RUNS)
	$(PYTHON) -m klover.crossings $(CROSSINGS) build/crossings doc/crossings.rst \
		--corners $(CROSSING_CORNERS) --benches $(CROSSING_BENCHES)

# a run that fails still leaves its log, and the generator prints its figures as missing
build/crossings/%.log:
	@mkdir -p $(@D)
	signoff sim $(CROSSINGS) $(*F) --corner $(*D) --samples 0 -j 1 --out build/crossings/$* > $@ 2>&1 || true
