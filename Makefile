# pullrange-vco builds, benches and tests

PYTHON ?= python3
CONFIG = signoff/vco.toml
CORNER ?= tt

.PHONY: all setup sizing blocks plots osc negr trim bands drift test signoff check clean

all: sizing test

# Python packages that the scripts and tests import
setup:
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q -r requirements.txt

# gm/ID tables and the pair's sizes
sizing: setup
	$(PYTHON) -m vco.gmid
	$(PYTHON) -m vco.sizing

# block benches at one corner
blocks: setup
	$(PYTHON) -m vco.blocks --corner $(CORNER)

# datasheet curves, committed in doc/
plots: setup
	$(PYTHON) -m vco.plots --corner $(CORNER)

# one bench at one corner while designing
osc negr trim bands drift: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -v tests

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration in signoff/, whole
signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# tests, sign-off and the open items, as CI runs them
check: test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items in signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
