PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/lna.toml
BENCHES = sp steps noise wired_sp wired_noise noise_terms psr wake rewake_short rewake_edge code_change pd power loop startup bias sense_loop bias_offset iip3 model
CROSSINGS = ss_hot_bcs ff_cold_wcs ff_hot_low sf_low sf_high fs_low fs_high
CROSSING_BENCHES = bias sense_loop sp noise psr loop pd startup

JOINED = build/joined/lna_core.spice

.PHONY: all setup tables layout joined wires typical test signoff crossings pulse-trains plots compression clean

all: typical

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables: setup
	$(PYTHON) tools/gmid.py --out build/gmid

# then Mx.e and LU.b as their rule text reads, which the kit's deck passes in places
layout: setup
	$(PYTHON) tools/layout/lna_core.py
	$(PYTHON) tools/layout_rules.py build/gds/lna_core.gds lna_core

# magic's netlist of lna_core with its identical fingers joined, which signoff/lna.toml simulates
# lna.toml's extract would check the joined file it names, so magic's own comes through lna_core.toml
joined: layout
	$(SIGNOFF) extract signoff/lna_core.toml lna_core
	$(PYTHON) tools/join_fingers.py build/extracted/lna_core.spice $(JOINED)

# the benches read the committed wire table, which signoff holds equal to the built one
wires: layout
	cp build/gds/wires.inc benches/wires.inc

# every bench runs; signoff sim exits non-zero on a missed row, so the misses are named at the end
typical: tables joined
	@missed=""; \
	for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "== a row missed or a run failed in:$$missed"; exit 1; fi

test: setup
	$(PYTHON) -m pytest -q

signoff: tables joined
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/lna_core.toml

# outside ci: the shortest benches at the crossings of the ranges
crossings: tables joined
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		echo "== $$corner"; \
		$(SIGNOFF) sim signoff/crossings/lna.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			--out build/crossings/$$corner 2>&1 | tee build/crossings/$$corner.log; \
	done

# outside ci: long radar records through the model, from its fitted admittances and the
# wake record at each corner
pulse-trains: tables joined
	$(SIGNOFF) sim $(CONFIG) model wake --samples 0 --out build/pulse-trains
	$(PYTHON) -m model.pulse_trains --runs build/pulse-trains/spec --frames 10000 --seed 7 \
		| tee build/pulse-trains/summary.txt

# outside ci: the datasheet's runs on the extracted core, one after the other, then its figures
# signoff sim exits non-zero whenever a row misses (die_vdd_peak is out of reach), so make goes
# on, and tools/plots.py refuses a missing folder, corner, column or failed log
plots: tables joined
	rm -rf build/datasheet/corners build/datasheet/wake build/datasheet/mismatch build/datasheet/gain
	-$(SIGNOFF) sim $(CONFIG) sp noise psr pd power loop startup --samples 0 --out build/datasheet/corners
	-$(SIGNOFF) sim $(CONFIG) wake --samples 0 --out build/datasheet/wake
	-$(SIGNOFF) sim $(CONFIG) sp --corner tt --samples 20 --out build/datasheet/mismatch
	-$(SIGNOFF) sim $(CONFIG) steps code_change --corner tt --samples 0 --out build/datasheet/gain
	$(PYTHON) tools/plots.py

# outside ci: input 1 db compression at tt at each gain code
compression: tables joined
	$(SIGNOFF) sim $(CONFIG) compression --corner tt --at g1=0,1 --at g0=0,1 --samples 0 \
		--out build/compression 2>&1 | tee build/compression.log

clean:
	rm -rf build spec
