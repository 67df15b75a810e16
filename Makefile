# pullrange-vco builds, benches and tests

PYTHON ?= python3
CONFIG = signoff/vco.toml
CORNER ?= tt

.PHONY: all setup sizing gds extract pictures blocks plots osc negr trim bands drift oxide test signoff check clean
.PHONY: crossings guards inductor-q noise settle curves drift-split datasheet datasheet-records

all: sizing test

# Python packages that the scripts and tests import
setup:
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q -r requirements.txt

# gm/ID tables and the pair's sizes
sizing: setup extract
	$(PYTHON) -m vco.gmid
	$(PYTHON) -m vco.sizing

# block benches at one corner
BLOCK_BENCHES = vco_pair:pair vco_varactor:varactor_cv vco_bank:bank vco_tail:tail
blocks: setup extract
	for entry in $(BLOCK_BENCHES); do \
	  signoff sim signoff/$${entry%%:*}.toml $${entry##*:} --corner $(CORNER) || exit 1; \
	done

# datasheet curves, committed in doc/
plots: setup extract
	signoff sim $(RECORDS) tuning --corner $(CORNER) --samples 0 --out build/tuning

# one bench at one corner while designing
osc negr trim bands drift oxide: setup extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# drawn core cells, written to build/gds
DRAWN := $(shell $(PYTHON) -m layout.draw --list)
gds: setup
	$(PYTHON) -m layout.draw

# Magic's extraction of each drawn cell, and a copy with its identical parallel fingers merged,
# which signoff/vco.toml simulates so that the whole macro runs as fast as its schematic
# The varactor's own configuration simulates its merged copy, so its extraction clears that key.
extract: gds
	for cell in $(DRAWN); do \
	  case $$cell in vco_varactor) own="-D varactor_netlist=";; *) own="";; esac; \
	  signoff extract signoff/$$cell.toml $$cell $$own || exit 1; \
	done
	$(PYTHON) -m layout.merge $(DRAWN)

# layout pictures for the documentation, committed in doc/
pictures: gds
	$(PYTHON) -m layout.pictures

# records outside CI, each on the netlists that signoff/vco.toml names
RECORDS = tb/records.toml
CROSSINGS = ff_hot_low ss_cold_low ff_cold_high tt_hot_low ss_hot_high tt_cold_high
LOCKED := $(shell $(PYTHON) -m vco.kit --list)
ifeq ($(LOCKED),)
$(error no corners could be read from signoff/vco.limits.toml)
endif
space := $(subst ,, )
comma := ,

# every main bench once at each crossing of the specification's ranges, without mismatch samples,
# the six crossings of a bench side by side; logs in build/crossings
crossings: setup extract
	mkdir -p build/crossings
	for bench in pair varactor_cv bank tail osc negr trim bands; do \
	  signoff sim $(RECORDS) $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
	  echo "$$bench: exit $$?"; \
	done

# drift of the trimmed edges over the corners, crossings and samples, against the trim's guards
guards: setup extract
	$(PYTHON) -m vco.guards

# least inductor Q for which negative_conductance holds at ss_hot
inductor-q: setup extract
	$(PYTHON) -m vco.inductor > build/inductor.log 2>&1; status=$$?; cat build/inductor.log; exit $$status

# the model's tuning curves, Kvco and coverage after a trim on model counts at the locked corners, with a
# transistor spot check at five points a corner; doc/curves.md and its plots
curves: setup extract
	signoff sim $(RECORDS) curves --corner $(subst $(space),$(comma),$(LOCKED)) --samples 0 -j 2 --out build/curves
	$(PYTHON) -m vco.curves report build/curves

# the drift bench's change from -40 to 125 C at code 7 and 0.9 V, split by the model into the varactor's
# C-V, the pair's and the bank's capacitance and the amplitude, at the locked corners
drift-split: setup extract
	signoff sim $(RECORDS) drift_split --corner $(subst $(space),$(comma),$(LOCKED)) --samples 0 -j 2 --out build/drift_split

# the datasheet's records at tt on the extracted core: the Leeson estimate from 10 kHz to 10 MHz at the model
# bench's noise point, and the supply current at -40, 27 and 125 C from the osc deck
datasheet-records: setup extract
	signoff sim $(RECORDS) phase_noise --corner tt --samples 0 --out build/datasheet/phase_noise
	signoff sim $(RECORDS) supply_temperature --corner tt --at temp=-40,27,125 --at vtune=0.9 --samples 0 -j 2 \
	  --out build/datasheet/supply_temperature

# doc/datasheet.md and its curves from the last whole sign-off run, make curves, make inductor-q and the records above
datasheet: setup
	$(PYTHON) -m vco.datasheet build/signoff

# tuning-port and varactor gate noise at 1 MHz, typical
noise: setup extract
	signoff sim $(RECORDS) noise --corner tt

# 4 us runs from enable at code 7, against the 250 ns and 25 ns figures of CI: at 1.2 V (function_typical)
# and 0.9 V (drift) at the locked corners, and at the band edges 0.3 and 1.5 V at tt; the three sets side by side
SETTLE_SETS = typical:$(subst $(space),$(comma),$(LOCKED)):1.2 drift:$(subst $(space),$(comma),$(LOCKED)):0.9 edges:tt:0.3,1.5
settle: setup extract
	mkdir -p build/settle
	pids=""; for set in $(SETTLE_SETS); do name=$${set%%:*}; rest=$${set#*:}; \
	  signoff sim $(RECORDS) settle --corner $${rest%%:*} --at vtune=$${rest#*:} --out build/settle/$$name \
	    > build/settle/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for set in $(SETTLE_SETS); do cat build/settle/$${set%%:*}.log; done; exit $$status

test: setup
	$(PYTHON) -m pytest -v tests

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration in signoff/, whole
signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# tests, sign-off and the open items, as CI runs them
check: test extract
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items in signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
