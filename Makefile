PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps run test pytest signoff loop repro diag overload beat clean

all: run

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MAIN JOB
run: deps
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

# TESTS
pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config; code=$$?; [ $$code -eq 0 ] || status=$$code; \
	done; echo "pending rows:"; cat signoff/pending; exit $$status

test: pytest signoff

# DESIGN CALCULATIONS
loop: deps
	$(PYTHON) -m golvec.design

# SIMULATOR DIAGNOSTICS
# repro runs the SAFF divergence reproducer twelve times with the kit as installed and
# with gate tunnelling off. diag runs the whole-loop decks with gate tunnelling off,
# which gives diagnostics of the circuit's function that never stand for a row.
# CSHUNT=1e-15 adds that capacitance from every node to ground in those decks.
CORNER ?= tt
CSHUNT ?=
DIAG_FLAGS = --corner $(CORNER) $(if $(CSHUNT),--cshunt $(CSHUNT))
repro: deps
	$(PYTHON) -m golvec.repro
	$(PYTHON) -m golvec.repro --diagnostic

diag: deps
	$(PYTHON) -m golvec.diag $(DIAG_FLAGS)

overload: deps
	$(PYTHON) -m golvec.diag overload $(DIAG_FLAGS)

# beat starts the loop from a beat lock (fs/K_s on C_f) with and without the guard's forces.
beat: deps
	$(PYTHON) -m golvec.diag beat beat_noguard $(DIAG_FLAGS)

clean:
	rm -rf build spec
