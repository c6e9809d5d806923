# Bohem charge pump. `make` simulates the whole pump at typical through signoff; `make check` runs
# the tests and the whole sign-off on each configuration in signoff/.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
# the layout script needs the klayout module: $PYTHON_EXE has it, else the first python that does
# (looked up when used, so after requirements.txt, which brings klayout, is installed)
KPYTHON = $(or $(PYTHON_EXE),$(shell for p in python3 python; do $$p -c 'import klayout.db' 2>/dev/null && command -v $$p && break; done))

.PHONY: all sim test check signoff deps lock clean pair-run crossings layout layout-png \
	datasheet lock-record run-times

all: sim

# the Python packages of requirements.txt, installed once for this interpreter (a stamp in build/
# records it), so that `make` and `make check` set up a fresh machine themselves
DEPS := build/.deps-$(subst /,_,$(shell $(PYTHON) -c 'import sys; print(sys.prefix)' 2>/dev/null))
$(DEPS): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@mkdir -p build && touch $@

deps: $(DEPS)

# Iup and Idn at mid-rail (pump), then Iup, Idn and mismatch at 9 points against V(OUT) (window),
# at the typical corner, the core extracted from its layout (built first), the rest schematic. The
# window's pulses run side by side, one ngspice process a core (BOHEM_WORKERS).
WORKERS ?= $(shell nproc 2>/dev/null || echo 1)
sim: export BOHEM_WORKERS = $(WORKERS)
sim: $(DEPS) layout
	signoff sim signoff/bohem.toml pump --corner tt
	signoff sim signoff/bohem.toml window --corner tt
	@grep '^# point' build/signoff/bohem.sim.window/spec/window/tt/command.log

# the drawn core (layout/cp_core.py) into build/layout/cp_core.gds; its picture into docs/
layout: build/layout/cp_core.gds

build/layout/cp_core.gds: layout/cp_core.py $(DEPS)
	@test -n "$(KPYTHON)" || { echo "no python with the klayout module (set PYTHON_EXE)"; exit 1; }
	$(KPYTHON) layout/cp_core.py $@

layout-png: build/layout/cp_core.gds
	$(KPYTHON) layout/plot.py $< docs/cp_core_layout.png

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

# every check of every configuration; the verdict is the last line of each run
signoff: $(DEPS) layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff

# the matching budget's pair run (outside CI, about half a minute); its table is committed
pair-run:
	$(PYTHON) -m bohem.pairrun 40 > docs/pair-run.md

# the shortest benches once at each crossing (outside CI, about half an hour on 6 cores); the
# record, misses included, is committed as docs/crossings.md
crossings: $(DEPS)
	$(PYTHON) -m bohem.crossings > build/crossings.md
	mv build/crossings.md docs/crossings.md

# the datasheet (docs/datasheet.md and its plots docs/ds_*.png) from a whole sign-off run: RUN is
# the run folder, RUN_NAME its name, quoted in the datasheet (required). The lock-and-ripple record
# (LOCK_PNG, LOCK_MD) and the layout picture (LAYOUT_PNG) come from their own targets; a missing
# input stops it.
RUN ?= build/signoff/bohem
LOCK_PNG ?= docs/lock_record.png
LOCK_MD ?= docs/lock-record.md
LAYOUT_PNG ?= docs/cp_core_layout.png
DATASHEET ?= docs/datasheet.md
PNG_DIR ?= docs

# the model's long lock-and-ripple record (at least 10,000 reference periods at each locked
# corner, about a minute) from the model bench's parameters in the same run folder RUN; RUN_NAME
# names the run (required); writes docs/lock-record.md and docs/lock_record.png
lock-record: export DATASHEET_RUN_NAME = $(RUN_NAME)
lock-record: $(DEPS)
	@test -n "$$DATASHEET_RUN_NAME" || { echo "make lock-record: RUN_NAME is not set" >&2; exit 1; }
	$(PYTHON) -m bohem.lockrecord $(RUN) --run-name "$$DATASHEET_RUN_NAME" --md $(LOCK_MD) \
	    --png $(LOCK_PNG)

# a run with no name fails here, before anything else is made
ifneq ($(filter datasheet lock-record,$(MAKECMDGOALS)),)
ifeq ($(strip $(RUN_NAME)),)
$(error make $(MAKECMDGOALS): RUN_NAME is not set: name the run that made $(RUN), e.g. \
make $(MAKECMDGOALS) RUN_NAME='signoff run of commit abc1234')
endif
endif

# the name reaches the script through the environment, so that no quote in it can break the shell
datasheet: export DATASHEET_RUN_NAME = $(RUN_NAME)
datasheet: $(DEPS)
	@test -n "$$DATASHEET_RUN_NAME" || { echo "make datasheet: RUN_NAME is not set" >&2; exit 1; }
	$(PYTHON) -m bohem.datasheet $(RUN) --run "$$DATASHEET_RUN_NAME" --out $(DATASHEET) \
	    --png-dir $(PNG_DIR) --lock-png $(LOCK_PNG) --lock-md $(LOCK_MD) --layout-png $(LAYOUT_PNG)

# where a whole sign-off run's time went, one line a bench (from the run folder RUN's logs)
run-times:
	$(PYTHON) -m bohem.runtimes $(RUN)

lock:
	signoff lock

clean:
	rm -rf build .pytest_cache
