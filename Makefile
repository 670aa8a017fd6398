PYTHON ?= python3
CONFIG = signoff/abaxo.toml
TYPICAL = ac noise stab iip3 tone startup op
CROSSINGS_CONFIG = crossings/abaxo_crossings.toml
CROSSINGS = ss_cold_hv ff_hot_lv ss_cold_low ss_hot_low ff_cold_high ff_hot_high

.PHONY: install test signoff check typical sizing crossings

install:
	$(PYTHON) -m pip install -q -e '.[test]'

test:
	$(PYTHON) -m pytest -q tests

# the verdict stands, and the pending list is printed under it either way
signoff:
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

check: test signoff

typical:
	@for bench in $(TYPICAL); do signoff sim $(CONFIG) $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; done

sizing:
	signoff sim $(CONFIG) sizing --corner tt

# outside CI: each block's shortest bench once at every crossing, every run even after a failure
crossings:
	@status=0; for corner in $(CROSSINGS); do \
	  for bench in bias ac startup; do signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner || status=1; done; \
	  signoff sim $(CROSSINGS_CONFIG) op --corner $$corner --schematic || status=1; \
	done; exit $$status
