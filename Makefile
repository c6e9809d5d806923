# Bohem charge pump. `make` simulates the whole pump at typical through signoff; `make check` runs
# the tests and the whole sign-off on each configuration in signoff/.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
# the layout script needs the klayout module: $PYTHON_EXE has it, else the first python that does
KPYTHON := $(or $(PYTHON_EXE),$(shell for p in python3 python; do $$p -c 'import klayout.db' 2>/dev/null && command -v $$p && break; done))

.PHONY: all sim test check signoff deps lock clean pair-run layout layout-png

all: sim

# Iup and Idn at mid-rail (pump), then Iup, Idn and mismatch at 9 points against V(OUT) (window),
# at the typical corner, on the schematic
sim:
	signoff sim signoff/bohem.toml pump --corner tt
	signoff sim signoff/bohem.toml window --corner tt
	@grep '^# point' build/signoff/bohem.sim.window/spec/window/tt/command.log

# the drawn core (layout/cp_core.py) into build/layout/cp_core.gds; its picture into docs/
layout: build/layout/cp_core.gds

build/layout/cp_core.gds: layout/cp_core.py
	@test -n "$(KPYTHON)" || { echo "no python with the klayout module (set PYTHON_EXE)"; exit 1; }
	$(KPYTHON) layout/cp_core.py $@

layout-png: build/layout/cp_core.gds
	$(KPYTHON) layout/plot.py $< docs/cp_core_layout.png

test:
	$(PYTHON) -m pytest -q tests

# every check of every configuration; the verdict is the last line of each run
signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff

# the matching budget's pair run (outside CI, about half a minute); its table is committed
pair-run:
	$(PYTHON) -m bohem.pairrun 40 > docs/pair-run.md

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

lock:
	signoff lock

clean:
	rm -rf build .pytest_cache
