PYTHON ?= python3
KLAYOUT_PYTHON ?= python3
CONFIG = signoff/oro_tia.toml
DRAWN = oro_pair oro_loop oro_trim
BENCH ?= ac
CORNER ?= tt
CROSSINGS = ss_cold_3v6,ff_hot_3v0,ff_hot_passives_wcs,ss_cold_passives_bcs,sf_cold,fs_hot

.PHONY: check test logic flow layout layout_png extract curves signoff sim probes mechanisms tones model_tones mismatch model_cases crossings report datasheet_plots trim nodeset clean

check: test extract signoff

test:
	$(PYTHON) -m pytest -q tests

# trim search: bench against the straight-line stand-in, the reset test, and the bench around the model on the committed parameter files
logic:
	$(PYTHON) -m pytest -q tests/test_sar.py
	$(PYTHON) bench/logic.py --committed

# trim search through OpenROAD-flow-scripts, work folder build/flow
flow:
	bash flow/run.sh

# each drawn leaf on its own, then the whole specification on the extracted leaves
signoff:
	@status=0; for cell in $(DRAWN); do signoff run signoff/$$cell.toml || status=1; done; \
	signoff run $(CONFIG) || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# drawn leaves of the core
layout:
	$(KLAYOUT_PYTHON) layout/oro_core.py --gds build/gds $(DRAWN)

# pictures of the drawn leaves for the README
layout_png:
	$(KLAYOUT_PYTHON) layout/oro_core.py --gds build/gds --png doc $(DRAWN)

# oro_loop_ref is the extracted oro_loop with its feed capacitors' top plates on vss
extract: layout
	signoff extract signoff/oro_loop.toml oro_loop
	PYTHONPATH=python $(PYTHON) -m oro_tia.tops build/extracted/oro_loop.spice build/extracted/oro_loop_ref.spice

sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# bench/hbt_vce.inc follows the netlists; a test fails when it is stale
probes:
	PYTHONPATH=python $(PYTHON) -m oro_tia.netlist

# NOT PART OF CI
# IM2 against all 32 codes for both tops, floor and attribution at tt; null and slope at the other corners
mechanisms: extract
	signoff sim --out build/signoff/mechanisms.tt bench/mechanisms.toml mechanisms --corner tt
	signoff sim --out build/signoff/mechanisms.corners bench/mechanisms.toml null --corner ss_cold,ff_hot
	$(MAKE) report

# IM2 against tone pairs from 400/401 MHz to 2400/2401 MHz at tt, oro_tia at the code of the 400 MHz null
tones: extract
	MECHANISM_JOBS=3 signoff sim --out build/signoff/mechanisms.tones bench/mechanisms.toml tones --corner tt
	$(MAKE) report

# null sweep of 10 mismatch samples at 3.0 V and -40 C, both tops
mismatch: extract
	MECHANISM_JOBS=2 signoff sim -j 2 --out build/signoff/mechanisms.mismatch bench/mechanisms.toml mismatch --corner tt
	$(MAKE) report

# model parameter files of the logic bench: ss_cold, ff_hot and the first two mismatch samples at 3.0 V and -40 C
model_cases: extract
	signoff sim --out build/signoff/params.corners bench/mechanisms.toml params --corner ss_cold,ff_hot
	signoff sim --out build/signoff/params.mismatch bench/mechanisms.toml params --corner tt --samples 2 --at vdd=3.0 --at temp=-40
	for corner in ss_cold ff_hot; do \
	    cp build/signoff/params.corners/spec/params/$$corner/model_oro_tia/model.params tests/cases/model_$$corner.params || exit 1; \
	done
	for sample in 1 2; do \
	    cp build/signoff/params.mismatch/spec/params/*_sample_$$sample/model_oro_tia/model.params tests/cases/model_mismatch_$$sample.params || exit 1; \
	done

# full operating-point guesses of the stability bench and the two-tone decks, regenerated after a netlist change
nodeset: extract
	signoff sim --out build/signoff/nodeset bench/mechanisms.toml oplist oplist_top --corner tt --samples 0
	$(PYTHON) bench/nodeset_guess.py bench/nodeset_stb.inc bench/oplist.sp build/signoff/nodeset/spec/oplist/tt/oplist.txt
	$(PYTHON) bench/nodeset_guess.py bench/nodeset_top.inc bench/oplist_top.sp \
	    $(foreach code,0 1 2 4 8 16,build/signoff/nodeset/spec/oplist_top/tt/oplist_$(code).txt)

# each block's shortest benches at the crossings of the ranges
crossings: extract
	signoff sim --out build/signoff/crossings bench/crossings.toml ac stb noise idd startup trim_cap --corner $(CROSSINGS) --samples 0

# transimpedance and input noise against frequency at the three corners, for the datasheet
curves: extract
	signoff sim --out build/signoff/curves bench/mechanisms.toml curves --corner tt,ss_cold,ff_hot
	$(PYTHON) bench/curves_plot.py

report:
	$(PYTHON) bench/mechanisms_report.py

# both tops on the real-number model at tone pairs from 400 MHz to 2.4 GHz, at tt
model_tones: extract
	signoff sim --out build/signoff/model_tones bench/mechanisms.toml model_tones --corner tt

# IM2 against code on the model and the mismatch samples, from the last signoff run of oro_tia,
# and IM2 against tones from make model_tones
datasheet_plots:
	$(PYTHON) bench/datasheet_plots.py build/signoff/oro_tia/spec

# trim array alone: capacitance per code, loss, level shifters
trim: extract
	signoff sim bench/mechanisms.toml trim_cap --corner $(CORNER)

clean:
	rm -rf build
