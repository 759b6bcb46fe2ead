# ----------------------------------------------------------------------
# Makefile    Build, test and sign off the GPIO pad models
# ----------------------------------------------------------------------

# JOBS is the count of corners swept at once, 0 for all of them
PYTHON ?= python3
JOBS   ?= 0

VENV     = build/venv
RUN      = $(VENV)/bin/python
NETLIST  = build/netlist/sky130_fd_io__top_gpiov2.spice
SWEEPS   = build/runs/sweeps.done
RELEASE  = build/runs/release.done
MODELS   = build/ibis/gpiov2.ibs
HYBRID   = build/ibis/s2ibis/gpiov2.ibs
PENDING  = signoff/pending

SWEEP_INPUTS = $(wildcard erpadcurves/sweep.py erpadcurves/ngspice.py erpadcurves/pad.py erpadcurves/trip.py erpadcurves/vt.py \
                          erpadcurves/decks/iv_session.sp erpadcurves/decks/vt_session.sp config/pad.toml \
                          signoff/*.limits.toml)
SOURCES      = $(wildcard erpadcurves/*.py erpadcurves/*/*.py config/*.toml)

.PHONY: venv netlist sweeps models s2ibis qa-gate release check signoff signoff-release clean
.DELETE_ON_ERROR:

# ----------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --no-cache-dir -e ".[test]"
	touch $@

# ----------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------

netlist: $(NETLIST)
sweeps:  $(SWEEPS)
models:  $(MODELS) $(HYBRID)
s2ibis:  $(HYBRID)

$(NETLIST): erpadcurves/netlist.py | $(VENV)/installed
	$(RUN) -m erpadcurves netlist

# The sweep writes one folder per corner, so a stamp marks the whole set
$(SWEEPS): $(NETLIST) $(SWEEP_INPUTS)
	$(RUN) -m erpadcurves sweep --jobs $(JOBS)
	touch $@

$(MODELS): $(SWEEPS) $(SOURCES)
	$(RUN) -m erpadcurves models

# The s2ibis-style hybrid, from the same sweeps, for its departure report
$(HYBRID): $(SWEEPS) $(SOURCES)
	$(RUN) -m erpadcurves models --subtraction s2ibis

# All nine corners and the four files. It sweeps every corner again, since
# the CI stamp says nothing of the six release corners.
$(RELEASE): $(NETLIST) $(SWEEP_INPUTS)
	$(RUN) -m erpadcurves sweep --release --jobs $(JOBS)
	touch $(SWEEPS) $@

# The QA gate reads the temperature files here, since only the release writes them
release: $(RELEASE)
	$(RUN) -m erpadcurves models --release
	$(RUN) -m erpadcurves models --release --subtraction s2ibis
	$(RUN) -m erpadcurves qa --gate $(PENDING) --release

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

# Findings of the written files fail here unless the pending list holds them
qa-gate: $(MODELS)
	$(RUN) -m erpadcurves qa --gate $(PENDING)

check: $(MODELS)
	$(RUN) -m pytest -q -rs

# The benches call python3, which must be the one that holds the project's packages
signoff: $(MODELS)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/gpiov2.toml

signoff-release: release
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/gpiov2_release.toml

clean:
	rm -rf build
