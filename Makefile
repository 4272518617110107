PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps run test pytest signoff loop clean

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

clean:
	rm -rf build spec
