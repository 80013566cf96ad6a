# ifsense set-up, main job and tests

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin

.PHONY: run test

$(BIN)/ifsense: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet --editable .
	touch $@

# Extract the devices at the three corners, discover the five cells and compare their arcs with the kit's
run: $(BIN)/ifsense
	$(BIN)/ifsense devices
	$(BIN)/ifsense discover --compare

# Run the unit tests, the extraction and the whole sign-off
test: $(BIN)/ifsense
	$(BIN)/python -m pytest -q
	$(BIN)/ifsense devices
	$(BIN)/ifsense discover --compare
	$(BIN)/ifsense pending --check
	signoff run signoff/ifsense.toml
