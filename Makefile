# pullrange-vco builds, benches and tests

PYTHON ?= python3
CONFIG = signoff/vco.toml
CORNER ?= tt

.PHONY: all sizing osc negr trim bands drift test signoff check clean

all: sizing test

# gm/ID tables and the pair's sizes
sizing:
	$(PYTHON) -m vco.gmid
	$(PYTHON) -m vco.sizing > vco/sizing.txt
	cat vco/sizing.txt

# one bench at one corner while designing
osc negr trim bands drift:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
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
