PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/lna.toml
BENCHES = sp noise noise_terms psr wake rewake_short rewake_edge pd power loop startup bias iip3
CROSSINGS = ss_hot_bcs ff_cold_wcs ff_hot_low sf_low sf_high fs_low fs_high
CROSSING_BENCHES = bias sp noise psr loop pd startup

.PHONY: all setup tables layout typical test signoff crossings clean

all: typical

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables: setup
	$(PYTHON) tools/gmid.py --out build/gmid

layout: setup
	$(PYTHON) tools/layout/lna_core.py

typical: tables layout
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: setup
	$(PYTHON) -m pytest -q

signoff: tables layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/lna_core.toml

# outside ci: the shortest benches at the crossings of the ranges
crossings: tables layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		echo "== $$corner"; \
		$(SIGNOFF) sim signoff/crossings/lna.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			--out build/crossings/$$corner 2>&1 | tee build/crossings/$$corner.log; \
	done

clean:
	rm -rf build spec
