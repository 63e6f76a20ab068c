# ------------------------------------------------------------------------------
# Makefile  build, lane run, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/drole.toml
CORNER      ?= tt

.PHONY: all venv channel lane sim crossed noclock test unit signoff clean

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
# Divider with no forwarded clock, tt, outside signoff
# ------------------------------------------------------------------------------

noclock: venv
	mkdir -p build/noclock
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/noclock/
	cd build/noclock && PDK=ihp-sg13g2 ngspice -b ../../benches/noclock.spice > noclock.log 2>&1
	grep -E "^(clock_offset_mv|div8_mhz) =|holds still" build/noclock/noclock.log
	$(PYTHON) -m model.stress benches/noclock.spice build/noclock/noclock.raw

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
