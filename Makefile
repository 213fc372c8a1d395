PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/lna.toml
BENCHES = sp noise psr wake pd power loop startup iip3

.PHONY: all setup tables typical test signoff bias-bench clean

all: typical

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables: setup
	$(PYTHON) tools/gmid.py --out build/gmid

typical: tables
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: setup
	$(PYTHON) -m pytest -q

bias-bench: setup
	$(PYTHON) benches/blocks/bias_tb.py --workdir build/bias_tb

signoff: tables
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
