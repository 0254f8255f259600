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
INCLUDE  := $(DESIGN)/bias_prediction.inc
SIZED    := build/readout_amp/sizes.json
SIZED_INCLUDE := build/readout_amp/bias_prediction.inc
EXTRACTED := build/signoff/readout_amp/netlists/readout_amp.spice
SCHEMAS  := $(DESIGN)/readout_amp.sch $(DESIGN)/ptat_bias.sch
NETLIST  := build/readout_amp/readout_amp.spice
GDS      := build/readout_amp/readout_amp.gds
CONFIG   := signoff/readout_amp.toml
COLLECTOR_TABLE := doc/collector_node_table.rst
PARASITICS = $(shell sed -n 's/^parasitics *= *"\(.*\)".*/\1/p' $(CONFIG))

.PHONY: all venv size adopt annotate netlist layout wiring signoff pending mismatch-share collector test clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: size netlist layout signoff pending

# ----------------------------------------------------------------------------
# Virtual environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

# The project folder goes on the environment's path, and bin/lynkor runs the
# package from it, so the tool needs no build step.
$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -c 'import site, sys; open(site.getsitepackages()[0] + "/lynkor.pth", "w").write(sys.argv[1] + "\n")' "$(CURDIR)"
	printf '#!/bin/sh\nexec "$$(dirname "$$0")/python" -m lynkor "$$@"\n' > $(VENV)/bin/lynkor
	chmod +x $(VENV)/bin/lynkor
	touch $@

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

# The sizing writes into build/ and the committed sizes stay as they are, so
# that sign-off can compare the two. make adopt takes a new sizing over.
size: venv
	mkdir -p build/readout_amp
	$(VENV)/bin/lynkor size $(DESIGN)/targets.toml --output $(SIZED) --include $(SIZED_INCLUDE)

adopt:
	cp $(SIZED) $(SIZES)
	cp $(SIZED_INCLUDE) $(INCLUDE)

annotate: venv
	$(PYTHON) -m lynkor.annotate $(SIZES) $(SCHEMAS)

netlist: annotate
	bash $(DESIGN)/netlist.sh $(NETLIST)

# The kit's PCell library writes files of fixed names into the temporary
# folder while KLayout starts, so two layouts drawn at once, as planted faults
# are, remove each other's files. Each tree draws with a folder of its own.
layout: venv
	mkdir -p build/readout_amp build/tmp
	TMPDIR=$(CURDIR)/build/tmp klayout -zz -rd out=$(GDS) -rd sizes=$(SIZES) -r $(DESIGN)/layout.py

# Wiring capacitance of the last extraction becomes a committed input of the sizing
wiring: venv
	$(PYTHON) -m lynkor.wiring $(EXTRACTED) $(DESIGN)/wiring.json --parasitics "$(PARASITICS)"

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending (open items):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || echo "  none"

# Share of each device group in the gain spread over mismatch, after a sign-off
# run, on the extracted netlist and then on the schematic one
mismatch-share: venv
	$(PYTHON) -m lynkor.mismatch_share --netlist $(EXTRACTED) --name extracted
	$(PYTHON) -m lynkor.mismatch_share --netlist $(NETLIST) --name schematic --no-reference

# Capacitance budget of the collector node at typical, with the wiring of the
# last sign-off extraction, written as the table of doc/collector_node.rst
collector: netlist
	$(PYTHON) -m lynkor.collector --extracted $(EXTRACTED) --parasitics "$(PARASITICS)" --output $(COLLECTOR_TABLE)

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
