PYTHON ?= python3
# klayout.db comes with the EDA Python where there is one
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_RUN := build/signoff/klover_sigma.sim.modulator/spec/modulator/tt

.PHONY: deps sim check test signoff coefficients layout picture

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

sim: deps
	signoff sim signoff/klover_sigma.toml modulator --corner tt --samples 0
	$(PYTHON) -m klover.plot $(SIM_RUN)/modulator.dat build/modulator_tt.png \
		--title "modulator bench, tt, schematic, +0.3 V DC"

test: deps
	$(PYTHON) -m pytest -q tests

layout:
	$(LAYOUT_PYTHON) layout/ks_integrator1.py build/layout/ks_integrator1.gds

picture: layout
	klayout -zz -rd gds=build/layout/ks_integrator1.gds -rd png=doc/ks_integrator1_layout.png -r layout/picture.py

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

coefficients: deps
	$(PYTHON) -m klover.coefficients
