# =============================================================================
# Makefile        anchorclock benches, tests and sign-off
# =============================================================================
CONFIG  := signoff/anchorclock.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all deps loop test signoff bench behavioural clean

all: test

# Python packages the benches and tests import
deps:
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check numpy scipy matplotlib pytest

# closed loop on transistors at one corner
loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER) -j 1

# measurement code
test: deps
	$(PYTHON) -m pytest -q tests

# one block bench, e.g. make bench BENCH=vco CORNER=slow
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 2

# whole sign-off, every bench at every corner
signoff:
	mkdir -p build
	signoff run $(CONFIG)

# loop closed on the behavioural stand-ins
behavioural:
	mkdir -p build/behavioural
	printf '* behavioural\n.temp 27\n.param vdd=1.2\n' > build/behavioural/header.spice
	cd build/behavioural && SIGNOFF_HEADER=$$PWD/header.spice \
	  SIGNOFF_NETLIST=$(CURDIR)/benches/behavioural/cells.spice \
	  SIGNOFF_DIR=$$PWD SIGNOFF_VDD=1.2 $(PYTHON) $(CURDIR)/benches/loop.py

clean:
	rm -rf build
