CORNER ?= tt
RUN ?= signoff run of commit $(shell git rev-parse --short HEAD 2>/dev/null)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: setup tables sparams trim detect model ctrl flow datasheet layout extract test

setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet -e ".[test]"
	touch $@

tables: setup
	$(PYTHON) -m lna.tables --out tables --jobs 2

sparams: setup layout
	signoff sim signoff/lna.toml sparams --corner $(CORNER)
	signoff sim signoff/lna.toml noise --corner $(CORNER)

trim: setup layout
	signoff sim signoff/lna.toml trim --corner $(CORNER)

detect: setup layout
	signoff sim signoff/lna.toml detect --corner $(CORNER)

model: setup layout
	signoff sim signoff/lna.toml model --corner $(CORNER)

ctrl: setup
	signoff sim signoff/lna.toml ctrl --corner tt

flow: setup
	signoff sim signoff/lna.toml flow --corner tt

# tables and plots of doc/datasheet.rst from the last signoff run of both configurations
datasheet: setup
	$(PYTHON) -m lna.datasheet --run "$(RUN)"

# no setup here, so that a fault's build in a copy of the project leaves the installed package alone
layout:
	$(PYTHON) layout/lna_core.py

extract: layout
	signoff extract signoff/lna_core.toml

test: setup layout
	$(PYTHON) -m pytest -q tests
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
