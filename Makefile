# ifsense set-up, main job and tests

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin

CRITERIA := pass-fail pushout
CORNERS := tt ss ff
# Fault builds import the package from the folder they run in, which signoff's copy of the project is
HERE := $(BIN)/python -m ifsense.cli
# Append each item's CPU and wall seconds to build/ci-cost.txt, for the cost table of reports/liberty.md
COST := build/ci-cost.txt
timed = /usr/bin/time -a -o $(COST) -f "$(1)|%U|%S|%e"

.PHONY: run test fault-build fault-constraints fault-liberty

$(BIN)/ifsense: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet --editable .
	touch $@

# Extract the devices, discover the five cells and write their Liberty at every corner
run: $(BIN)/ifsense
	$(BIN)/ifsense run

# Signoff builds each planted fault in a copy of the project. The deck cache of this project is
# shared with those copies, so a fault build finds the decks that the sample ran, and the second
# build of the XN6 fault finds those of the first.
test: export IFSENSE_CACHE := $(CURDIR)/build/cache

# Run the unit tests, the extraction and the whole sign-off
test: $(BIN)/ifsense
	mkdir -p build && rm -f $(COST)
	$(call timed,unit tests) $(BIN)/python -m pytest -q
	$(call timed,devices) $(BIN)/ifsense devices
	$(call timed,discovery) $(BIN)/ifsense discover --compare
	$(call timed,discovery sweep) $(BIN)/ifsense discover --sweep
	$(call timed,sample tables) $(BIN)/ifsense sample --part tables
	$(call timed,sample constraints) $(BIN)/ifsense sample --part constraints
	$(call timed,sample liberty) $(BIN)/ifsense sample --part liberty
	$(call timed,unseen points) $(BIN)/ifsense check unseen
	for criterion in $(CRITERIA); do for corner in $(CORNERS); do \
		$(call timed,timed paths $$criterion $$corner) $(BIN)/ifsense check paths --criterion $$criterion --corner $$corner \
		|| exit 1; done; done
	for criterion in $(CRITERIA); do for corner in $(CORNERS); do \
		$(call timed,mapping $$criterion $$corner) $(BIN)/ifsense check mapping --criterion $$criterion --corner $$corner \
		|| exit 1; done; done
	# Map once more without sg13g2_dfrbpq_1, which dfflibmap prefers, so that sg13g2_dfrbp_2 is placed too
	for criterion in $(CRITERIA); do for corner in $(CORNERS); do \
		$(call timed,mapping $$criterion $$corner without sg13g2_dfrbpq_1) $(BIN)/ifsense check mapping \
		--must-place sg13g2_dfrbp_2 $$(ls build/lib/$$criterion/$$corner/*.lib | grep -v sg13g2_dfrbpq_1) \
		|| exit 1; done; done
	for criterion in $(CRITERIA); do \
		$(call timed,corners $$criterion) $(BIN)/ifsense check corners --criterion $$criterion || exit 1; done
	$(call timed,pending) $(BIN)/ifsense pending --check
	for criterion in $(CRITERIA); do \
		$(call timed,signoff $$criterion) signoff run signoff/ifsense.toml -D criterion=$$criterion || exit 1; done

# Rebuild one cell of the sample at one corner into build/lib, as a planted fault needs. A rebuild of one
# corner writes the timing groups of the committed files, where the when splits were decided over the corners
fault-build:
	$(HERE) discover $(CELL)
	$(HERE) characterise $(CELL) --corner $(CORNER) --committed pushout
	$(HERE) liberty $(CELL) --corner $(CORNER) --criterion pushout --committed pushout

# Search the sampled points of one table of a flip-flop again and write both of its Liberty variants
fault-constraints:
	$(HERE) constraints $(CELL) --corner $(CORNER) --committed pushout --only $(TYPE) --edge $(EDGE) --sampled
	$(HERE) liberty $(CELL) --corner $(CORNER) --committed pushout

# Write both Liberty variants of a cell of the sample again from its tables in build
fault-liberty:
	$(HERE) liberty $(CELL) --corner $(CORNER) --committed pushout
