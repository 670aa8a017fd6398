PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG = signoff/abaxo.toml
CONFIGS = signoff/abaxo.toml signoff/abaxo_core.toml
TYPICAL = ac noise stab iip3 tone startup
CROSSINGS_CONFIG = crossings/abaxo_crossings.toml
CROSSINGS = ss_cold_hv ff_hot_lv ss_cold_low ss_hot_low ff_cold_high ff_hot_high

.PHONY: install test signoff check typical sizing crossings rc gds picture

install:
	$(PYTHON) -m pip install -q -e '.[test]'

test:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the pending list is printed under the verdicts either way
signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

check: test gds signoff

typical:
	@for bench in $(TYPICAL); do signoff sim $(CONFIG) $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; done
	@signoff sim $(CONFIG) op --corner tt --schematic | grep -v '^Not a sign-off'

sizing:
	signoff sim $(CONFIG) sizing --corner tt --schematic

# outside CI: each block's shortest bench once at every crossing, every run even after a failure
crossings:
	@status=0; for corner in $(CROSSINGS); do \
	  for bench in bias ac startup; do signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner || status=1; done; \
	  signoff sim $(CROSSINGS_CONFIG) op --corner $$corner --schematic || status=1; \
	done; exit $$status

gds:
	$(PYTHON_EXE) layout/core.py build/gds/abaxo_core.gds

picture: gds
	$(PYTHON_EXE) layout/picture.py build/gds/abaxo_core.gds doc/abaxo_core.png

# outside CI: the ac and noise benches once on the core extracted with its wire, contact and gate resistance
rc: gds
	@status=0; for corner in tt ss_hot; do \
	  for bench in ac noise; do signoff sim $(CONFIG) $$bench --corner $$corner -D parasitics=rc || status=1; done; \
	done; exit $$status
