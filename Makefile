PYTHON ?= python3
CONFIG := signoff/crimsar.toml
CORNER ?= tt
SIM := signoff sim $(CONFIG)

.PHONY: all synth test convert timed sample comparator comparator_noise cdac_share powerdown signoff clean

all: synth

# LOGIC
synth: build/sar/crimsar_sar.spice

build/sar/crimsar_sar.json: rtl/crimsar_sar.sv synth/crimsar_sar.tcl
	mkdir -p build/sar
	TMPDIR=/tmp yosys -q -c synth/crimsar_sar.tcl

build/sar/crimsar_sar.spice: build/sar/crimsar_sar.json scripts/sar_netlist.py
	$(PYTHON) scripts/sar_netlist.py $< $@

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# BENCHES, ONE CORNER AT A TIME
convert: synth
	$(SIM) convert --corner $(CORNER)

# Two conversions instead of eight, for the simulator's speed on the whole converter.
timed: synth
	/usr/bin/time -f "wall %e s" env CRIMSAR_CONVERSIONS=2 $(SIM) convert --corner tt

sample comparator comparator_noise cdac_share powerdown: synth
	$(SIM) $@ --corner $(CORNER)

# WHOLE SIGN-OFF
signoff: synth
	signoff run $(CONFIG)
	cat signoff/pending

clean:
	rm -rf build
