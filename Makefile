PYTHON ?= python3
CONFIG = signoff/abaxo.toml
TYPICAL = ac noise stab iip3 tone startup

.PHONY: install test signoff check typical sizing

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
	@signoff sim $(CONFIG) op --corner tt --schematic | grep -v '^Not a sign-off'

sizing:
	signoff sim $(CONFIG) sizing --corner tt --schematic
