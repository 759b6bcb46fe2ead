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

SWEEP_INPUTS = $(wildcard erpadcurves/sweep.py erpadcurves/ngspice.py erpadcurves/pad.py erpadcurves/trip.py \
                          erpadcurves/decks/iv_session.sp config/pad.toml signoff/*.limits.toml)
SOURCES      = $(wildcard erpadcurves/*.py erpadcurves/*/*.py config/*.toml)

.PHONY: venv netlist sweeps models release check signoff signoff-release clean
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
models:  $(MODELS)

$(NETLIST): erpadcurves/netlist.py | $(VENV)/installed
	$(RUN) -m erpadcurves netlist

# The sweep writes one folder per corner, so a stamp marks the whole set
$(SWEEPS): $(NETLIST) $(SWEEP_INPUTS)
	$(RUN) -m erpadcurves sweep --jobs $(JOBS)
	touch $@

$(MODELS): $(SWEEPS) $(SOURCES)
	$(RUN) -m erpadcurves models

# All nine corners and the four files. It sweeps every corner again, since
# the CI stamp says nothing of the six release corners.
$(RELEASE): $(NETLIST) $(SWEEP_INPUTS)
	$(RUN) -m erpadcurves sweep --release --jobs $(JOBS)
	touch $(SWEEPS) $@

release: $(RELEASE)
	$(RUN) -m erpadcurves models --release

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

check: $(MODELS)
	$(RUN) -m pytest -q -rs

# The benches call python3, which must be the one that holds the project's packages
signoff: $(MODELS)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/gpiov2.toml

signoff-release: release
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/gpiov2_release.toml

clean:
	rm -rf build
