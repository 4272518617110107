SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# signoff runs the benches' post scripts as python3, which must be the environment's
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff

.PHONY: all deps layout plots run test pytest signoff loop repro diag full whole overload beat crossed flow clean

all: run

# PYTHON ENVIRONMENT
$(VENV)/.installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

deps: $(VENV)/.installed

# LAYOUT
# The core's GDS is drawn from the kit's PCells by a klayout.db script, and signoff reads it from build/.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
build/layout/vcoint.gds: layout/vcoint.py
	@mkdir -p build/layout
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT_PYTHON) layout/vcoint.py $@

layout: build/layout/vcoint.gds

# The committed layout picture is made from the GDS by layout/plot.py. The PVG plot is drawn from
# the trace of a complete step run of make whole at tt (STEP_TRACE), with matplotlib from PyPI.
STEP_TRACE ?= build/whole/step_tt/spec/stepfull/tt/trace.txt
plots: layout deps
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(KLAYOUT_PYTHON) layout/plot.py build/layout/vcoint.gds doc/vcoint_layout.png
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m golvec.plots step $(STEP_TRACE) doc/step_pvg.png

# DECIMATOR FLOW
# The stock OpenROAD flow for ihp-sg13g2, with its work folders under build/flow.
flow:
	flow/run.sh

# MAIN JOB
run: deps layout
	@for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || exit 1; done

# TESTS
pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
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

# whole runs the dc decks at -0.8, 0 and +0.8 FS and the step deck inside signoff, on the
# extracted core with the kit as installed, at CORNER, with a 150-minute time-out.
whole: deps layout
	@mkdir -p build/whole
	@for level in -0.8 0.0 0.8; do \
	  $(SIGNOFF) sim runs/whole.toml dcfull --corner $(CORNER) --at vin_fs=$$level \
	    --out build/whole/dc_$(CORNER)_$$level > build/whole/dc_$(CORNER)_$$level.log 2>&1 & \
	done; \
	$(SIGNOFF) sim runs/whole.toml stepfull --corner $(CORNER) --out build/whole/step_$(CORNER) \
	  > build/whole/step_$(CORNER).log 2>&1; wait; tail -n 4 build/whole/*_$(CORNER)*.log

overload: deps
	$(PYTHON) -m golvec.diag overload $(DIAG_FLAGS)

# beat starts the loop from a beat lock (fs/K_s on C_f) with and without the guard's forces.
beat: deps
	$(PYTHON) -m golvec.diag beat beat_noguard $(DIAG_FLAGS)

# CROSSED CORNERS OUTSIDE CI
# Each block's shortest bench at the crossings of corners/crossed.toml, two runs at a time.
CROSSED_BENCHES ?= ring quant dac noise startup bias_loop replica
CROSSED_CORNERS ?= ss_hot_hv ff_hot_lv ff_wcs ss_bcs
crossed: deps
	@mkdir -p build/crossed
	@for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  echo "$$bench $$corner"; done; done | xargs -P 2 -n 2 sh -c \
	  '$(SIGNOFF) sim corners/crossed.toml $$0 --corner $$1 --out build/crossed/$$0_$$1 > build/crossed/$$0_$$1.log 2>&1; echo "$$0 $$1 exit $$?"'

clean:
	rm -rf build spec
