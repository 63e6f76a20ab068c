# ------------------------------------------------------------------------------
# Makefile  build, lane run, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/drole.toml
CORNER      ?= tt

.PHONY: all venv channel lane sim demux test unit signoff clean

all: test

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Generated channel ladder and its plot
# ------------------------------------------------------------------------------

channel: venv
	$(PYTHON) -m model.channel --plot

# ------------------------------------------------------------------------------
# Lane, demultiplexer and any bench at one corner
# ------------------------------------------------------------------------------

lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The demultiplexer bench judges no row of the specification, so it runs here
# and not under signoff.
demux: venv
	$(PYTHON) benches/demux_run.py --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests, then the whole sign-off
# ------------------------------------------------------------------------------

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@echo "pending rows:"
	@cat signoff/pending
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
