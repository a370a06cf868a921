CORNER ?= tt
RUN ?= signoff run of commit $(shell git rev-parse --short HEAD 2>/dev/null)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LIMITS := signoff/lna.limits.toml
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

# the benches import lna from this checkout, whatever an editable install points at
export PYTHONPATH := $(CURDIR)

# checks before anything runs
CORNERS = $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(LIMITS))
KIT_GOALS := tables sparams trim detect model sleep ctrl flow extract drc test
CORNER_GOALS := sparams trim detect model sleep

ifneq ($(filter $(KIT_GOALS),$(MAKECMDGOALS)),)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set (it must name the folder that holds sky130A))
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A),)
$(error PDK_ROOT=$(PDK_ROOT) has no sky130A)
endif
endif

ifneq ($(filter $(CORNER_GOALS),$(MAKECMDGOALS)),)
ifneq ($(words $(CORNER))$(filter-out $(CORNERS),$(CORNER)),1)
$(error $(if $(CORNER),CORNER=$(CORNER) is not,CORNER is empty, not) a corner of $(LIMITS) ($(CORNERS)))
endif
endif

ifneq ($(filter datasheet,$(MAKECMDGOALS)),)
ifeq ($(filter test,$(MAKECMDGOALS)),)
ifneq ($(words $(wildcard build/signoff/lna/spec/values.csv build/signoff/lna_core/spec/values.csv)),2)
$(error no signoff run of lna and lna_core in build/signoff to read, so run make test first)
endif
endif
endif

# one line for each named check of a signoff report, failing unless every one passed
define VERDICT
import json, sys
folder, *checks = sys.argv[1:]
try:
    found = json.load(open(f"{folder}/report.json"))["checks"]
    verdicts = {check: (found[check]["status"], [item["text"] for item in found[check]["items"]]) for check in checks if check in found}
except (OSError, ValueError, KeyError, TypeError) as error:
    sys.exit(f"no readable report in {folder} ({error!r}), see {folder}.log")
passed = True
for check in checks:
    status, texts = verdicts.get(check, ("not run", []))
    print(f"{check} on lna_core: {status}" + (f" ({'; '.join(texts)})" if texts else ""))
    passed = passed and status == "pass"
sys.exit(not passed)
endef
export VERDICT

.PHONY: setup tables sparams trim detect model sleep ctrl flow datasheet layout extract drc test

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

# print the bench's table of readings rather than signoff's one-line summary of its figures, and remove
# the old logs first, because a configuration that cannot be read leaves the folder as it was
TRIM_RUN := build/signoff/lna.sim.trim/spec/trim
trim: setup layout
	@mkdir -p build
	@rm -f $(TRIM_RUN)/*/command.log
	@echo "trim procedure at $(CORNER): 16 codes in four ngspice runs, then sp and noise at the picked code (9 min at tt on two cores)"
	@signoff sim signoff/lna.toml trim --corner $(CORNER) > build/trim.log 2>&1; status=$$?; \
	for log in $(TRIM_RUN)/*/command.log; do [ -f "$$log" ] && sed -n '1,/ = /{/ = /!p}' "$$log"; done; \
	grep -v '^trim [^:]*: procedure_points=' build/trim.log; \
	exit $$status

detect: setup layout
	signoff sim signoff/lna.toml detect --corner $(CORNER)

model: setup layout
	signoff sim signoff/lna.toml model --corner $(CORNER)

sleep: setup layout
	signoff sim signoff/lna.toml sleep --corner $(CORNER)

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

# drc and lvs write outside build/signoff, so that the last run that the datasheet reads stays
extract: layout
	signoff extract signoff/lna_core.toml
	@mkdir -p build/check
	@signoff run signoff/lna_core.toml --only lvs,pex --out build/check/lvs > build/check/lvs.log 2>&1 || true
	@$(PYTHON) -c "$$VERDICT" build/check/lvs lvs

drc: layout
	@mkdir -p build/check
	@signoff run signoff/lna_core.toml --only drc --out build/check/drc > build/check/drc.log 2>&1 || true
	@$(PYTHON) -c "$$VERDICT" build/check/drc drc

test: setup layout
	$(PYTHON) -m pytest -q tests
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
