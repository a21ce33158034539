PYTHON ?= python3
CONFIG = signoff/oro_tia.toml
BENCH ?= ac
CORNER ?= tt

.PHONY: check test signoff sim probes mechanisms report trim clean

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# bench/hbt_vce.inc follows the netlists; a test fails when it is stale
probes:
	PYTHONPATH=python $(PYTHON) -m oro_tia.netlist

# not part of CI: 64 two-tone transients and three short runs at tt
mechanisms:
	signoff sim bench/mechanisms.toml mechanisms --corner tt
	$(MAKE) report

report:
	$(PYTHON) bench/mechanisms_report.py

# trim array alone: capacitance per code, loss, level shifters
trim:
	signoff sim bench/mechanisms.toml trim_cap --corner $(CORNER)

clean:
	rm -rf build
