# ----------------------------------------------------------------------------
# Makefile   size, netlist, lay out and sign off readout_amp
# ----------------------------------------------------------------------------

SHELL        := /bin/bash
.SHELLFLAGS  := -eu -o pipefail -c

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

PYTHON_SYSTEM ?= python3
VENV          := build/venv
PYTHON        := $(VENV)/bin/python
KLAYOUT_PATH  := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

DESIGN   := design/readout_amp
SIZES    := $(DESIGN)/sizes.json
SCHEMAS  := $(DESIGN)/readout_amp.sch $(DESIGN)/ptat_bias.sch
NETLIST  := build/readout_amp/readout_amp.spice
GDS      := build/readout_amp/readout_amp.gds
CONFIG   := signoff/readout_amp.toml

.PHONY: all venv size netlist layout signoff pending test datasheet clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: size netlist layout signoff pending

# ----------------------------------------------------------------------------
# Virtual environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

# sizes.json is written by hand until the sizing tool lands, so this step
# only writes its values into the schematics
size: venv
	$(PYTHON) -m lynkor.annotate $(SIZES) $(SCHEMAS)

netlist: size
	bash $(DESIGN)/netlist.sh $(NETLIST)

layout: venv
	mkdir -p build/readout_amp
	klayout -zz -rd out=$(GDS) -rd sizes=$(SIZES) -r $(DESIGN)/layout.py

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending (open items):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || echo "  none"

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------

clean:
	rm -rf build spec
