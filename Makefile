SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# signoff runs the benches' post scripts as python3, which must be the environment's
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff

.PHONY: all deps run test pytest signoff loop repro diag full overload beat clean

all: run

# PYTHON ENVIRONMENT
$(VENV)/.installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

deps: $(VENV)/.installed

# MAIN JOB
run: deps
	@for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || exit 1; done

# TESTS
pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run -j $(JOBS) $$config; code=$$?; [ $$code -eq 0 ] || status=$$code; \
	done; echo "pending rows:"; cat signoff/pending; exit $$status

test: pytest signoff

# DESIGN CALCULATIONS
loop: deps
	$(PYTHON) -m golvec.design

# WHOLE-LOOP RUNS OUTSIDE CI
# repro runs the SAFF divergence reproducer twelve times with the kit as installed and
# with gate tunnelling off. full runs the whole-loop decks to their end with the kit as
# installed and no time-out. diag runs them with gate tunnelling off, which gives
# diagnostics of the circuit's function that never stand for a row.
# CSHUNT=1e-15 adds that capacitance from every node to ground in those decks, and RUNS
# picks decks (dc_n08 dc_0 dc_p08 step ramp).
CORNER ?= tt
CSHUNT ?=
RUNS ?=
DIAG_FLAGS = --corner $(CORNER) $(if $(CSHUNT),--cshunt $(CSHUNT))
repro: deps
	$(PYTHON) -m golvec.repro
	$(PYTHON) -m golvec.repro --diagnostic

full: deps
	$(PYTHON) -m golvec.diag $(RUNS) --kit $(DIAG_FLAGS)

diag: deps
	$(PYTHON) -m golvec.diag $(RUNS) $(DIAG_FLAGS)

overload: deps
	$(PYTHON) -m golvec.diag overload $(DIAG_FLAGS)

# beat starts the loop from a beat lock (fs/K_s on C_f) with and without the guard's forces.
beat: deps
	$(PYTHON) -m golvec.diag beat beat_noguard $(DIAG_FLAGS)

clean:
	rm -rf build spec
