# ------------------------------------------------------------------------------
# Makefile  build, lane run, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/drole.toml
CORNER      ?= tt

.PHONY: all venv channel lane sim crossed test unit signoff clean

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
# Lane at one corner, and any bench while designing
# ------------------------------------------------------------------------------

lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Block benches at the crossed corners, outside CI
# ------------------------------------------------------------------------------

crossed: venv
	$(PYTHON) benches/crossed.py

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
