PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG = signoff/abaxo.toml
TYPICAL = ac noise stab iip3 tone startup op

.PHONY: install test signoff check typical sizing gds picture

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

gds:
	$(PYTHON_EXE) layout/core.py build/gds/abaxo_core.gds

picture: gds
	$(PYTHON_EXE) layout/picture.py build/gds/abaxo_core.gds doc/abaxo_core.png
