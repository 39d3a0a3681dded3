# =============================================================================
# Makefile        anchorclock benches, tests and sign-off
# =============================================================================
CONFIG  := signoff/anchorclock.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all deps sw rtl loop loop-corners loop-supply model logic test signoff bench behavioural clean

all: test

# Python packages the benches and tests import
deps:
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check numpy scipy matplotlib pytest cocotb

# bring-up library from source
sw:
	$(MAKE) -C sw

# logic synthesises with no latch
rtl:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/*.sv; synth -top anchorclock_logic; select -assert-none t:\$$_DLATCH* t:\$$_SR_* t:\$$dlatch* t:\$$sr"

# loop bench at one corner: the whole pll locks, then takes a phase step
loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER) -j 1

# whole-pll lock and step runs at the crossings, kept out of CI
loop-corners: deps
	signoff sim $(CONFIG) loop --corner slow --at temp=-40 -j 1 --out build/loop-corners/slow-cold & \
	signoff sim $(CONFIG) loop --corner fast --at temp=125 --at vdd=1.14 -j 1 --out build/loop-corners/fast-hot; \
	status=$$?; wait $$! || status=1; exit $$status

# whole-pll lock and step runs at tt at both supply ends, kept out of CI
loop-supply: deps
	signoff sim $(CONFIG) loop --corner tt --at vdd=1.14,1.26 -j 2 --out build/loop-supply

# phase-domain model at one corner
model: deps
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1

# logic bench and reset test
logic: deps sw
	signoff sim $(CONFIG) logic -j 1

# measurement, model and logic-bench code
test: deps sw rtl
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
