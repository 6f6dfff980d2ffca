PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_RUN := build/signoff/klover_sigma.sim.modulator/spec/modulator/tt

.PHONY: deps sim check test signoff coefficients

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

sim: deps
	signoff sim signoff/klover_sigma.toml modulator --corner tt --samples 0
	$(PYTHON) -m klover.plot $(SIM_RUN)/modulator.dat build/modulator_tt.png \
		--title "modulator bench, tt, schematic, +0.3 V DC"

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

coefficients: deps
	$(PYTHON) -m klover.coefficients
