SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# the benches' post steps run python3 from the project's venv, which make builds when it is missing
VENV = build/venv
PYTHON ?= $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG = signoff/abaxo.toml
CONFIGS = signoff/abaxo.toml signoff/abaxo_core.toml
TYPICAL = ac noise stab iip3 tone startup
CROSSINGS_CONFIG = crossings/abaxo_crossings.toml
CROSSINGS = ss_cold_hv ff_hot_lv ss_cold_low ss_hot_low ff_cold_high ff_hot_high
DRIVE_CORNERS = tt,ss_cold,ss_hot,ff_cold
DRIVE_OUT = build/signoff/drive
# the layout fault's build sets yes: signoff extract writes no netlist of a drawing that fails LVS, and the lvs
# check of the faulty copy must report that mismatch rather than the build
LVS_MAY_FAIL = no
MAGIC_NETLIST = build/extracted/abaxo_core.spice
MERGED_NETLIST = build/merged/abaxo_core.spice

.PHONY: install test signoff check typical sizing crossings rc drive gds picture plots model

$(VENV)/bin/python: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e '.[test,doc]'
	touch $@

install: $(VENV)/bin/python

test: $(VENV)/bin/python
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the pending list is printed under the verdicts either way
signoff: $(VENV)/bin/python gds model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

check: test signoff

# a bench that prints no figure fails the target, whatever signoff's exit status
typical: $(VENV)/bin/python gds model
	@for bench in $(TYPICAL) op; do \
	  flag=$$([ $$bench = op ] && echo --schematic); \
	  out=build/signoff/typical/$$bench; mkdir -p $$out; \
	  signoff sim $(CONFIG) $$bench --corner tt $$flag --out $$out > $$out.log 2>&1 & pids="$$pids $$!"; \
	done; \
	trap 'kill $$pids 2>/dev/null; exit 1' INT TERM; \
	status=0; set -- $$pids; \
	for bench in $(TYPICAL) op; do \
	  out=build/signoff/typical/$$bench; \
	  if wait $$1; then failed=0; else failed=1; fi; shift; \
	  grep -v '^Not a sign-off' $$out.log; \
	  if [ $$failed = 1 ]; then echo "make typical: $$bench failed" >&2; status=1; \
	  elif ! grep -q "^$$bench tt: .*=" $$out.log; then echo "make typical: $$bench printed no figure" >&2; status=1; fi; \
	done; exit $$status

sizing: $(VENV)/bin/python model
	signoff sim $(CONFIG) sizing --corner tt --schematic

# outside CI: each block's shortest bench once at every crossing, every run even after a failure
crossings: $(VENV)/bin/python gds model
	@status=0; for corner in $(CROSSINGS); do \
	  for bench in bias ac startup; do signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner || status=1; done; \
	  signoff sim $(CROSSINGS_CONFIG) op --corner $$corner --schematic || status=1; \
	done; exit $$status

# every drawing gets its own merged netlist, which both configurations simulate as the extracted core
gds:
	rm -f $(MERGED_NETLIST)
	$(PYTHON_EXE) layout/core.py build/gds/abaxo_core.gds
	@if signoff extract signoff/abaxo_core.toml abaxo_core -D extracted= --out build/merged/extract; then \
	  python3 -m abaxo.merge $(MAGIC_NETLIST) $(MERGED_NETLIST); \
	elif [ "$(LVS_MAY_FAIL)" = yes ]; then \
	  echo "make gds: the drawing does not match its schematic, so it has no merged netlist"; \
	else \
	  exit 1; \
	fi

# signoff refuses every bench of signoff/abaxo.toml while the compiled model is missing
model:
	mkdir -p build/model
	openvaf model/abaxo_lna.va -o build/model/abaxo_lna.osdi

picture: gds
	$(PYTHON_EXE) layout/picture.py build/gds/abaxo_core.gds doc/abaxo_core.png

# the datasheet's plots, from the sign-off run in build/signoff/abaxo
plots: $(VENV)/bin/python
	$(PYTHON) doc/plots.py

# outside CI: the ac, noise and tone benches once on the core extracted with its wire, contact and gate resistance,
# on Magic's own netlist, because the merged one has capacitance only; tone gives the supply current to compare
# with the merged netlist's
rc: $(VENV)/bin/python gds model
	@status=0; for corner in tt ss_hot; do \
	  for bench in ac noise tone; do signoff sim $(CONFIG) $$bench --corner $$corner -D parasitics=rc -D extracted= || status=1; done; \
	done; exit $$status

# outside CI: compression and the gate-voltage limit at every locked corner, two corners at a time
drive: $(VENV)/bin/python gds model
	@status=0; out=$$(signoff sim $(CONFIG) drive --corner $(DRIVE_CORNERS) -j 2 --out $(DRIVE_OUT)) || status=1; \
	echo "$$out"; \
	for corner in $$(echo $(DRIVE_CORNERS) | tr , ' '); do \
	  grep -h "^gate limit" $(DRIVE_OUT)/spec/drive/$$corner/command.log 2>/dev/null | sed "s/^/drive $$corner: /"; \
	  echo "$$out" | grep -q "^drive $$corner: .*=" || { echo "make drive: no figures at $$corner" >&2; status=1; }; \
	done; exit $$status
