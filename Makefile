PYTHON ?= python3
CONFIG := signoff/crimsar.toml
CORNER ?= tt
SIM := signoff sim $(CONFIG)

.PHONY: all synth netlists test convert timed sample comparator comparator_noise cdac cdac_mismatch \
	cdac_share powerdown bootstrap_dc comparator_offset shared_level shared_level_slow integration \
	ltop clock_insertion ramp zero_crossing bad_inputs crossings signoff clean

all: synth netlists

# LOGIC
synth: build/sar/crimsar_sar.spice

build/sar/crimsar_sar.json: rtl/crimsar_sar.sv synth/crimsar_sar.tcl
	mkdir -p build/sar
	TMPDIR=/tmp yosys -q -c synth/crimsar_sar.tcl

build/sar/crimsar_sar.spice: build/sar/crimsar_sar.json scripts/sar_netlist.py
	$(PYTHON) scripts/sar_netlist.py $< $@

# GENERATED NETLISTS
# The committed array and driver netlists must equal these; sign-off compares them.
netlists: build/netlists/crimsar_cdac.spice

build/netlists/crimsar_cdac.spice: scripts/cdac_netlist.py
	mkdir -p build/netlists
	$(PYTHON) scripts/cdac_netlist.py --cdac $@ --driver build/netlists/crimsar_dac_driver.spice

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# BENCHES, ONE CORNER AT A TIME
# signoff sim prints the figures, and the codes follow from the run folder.
convert: synth
	$(SIM) convert --corner $(CORNER); status=$$?; \
	cat build/signoff/crimsar.sim.convert/spec/convert/$(CORNER)/codes.txt; exit $$status

# Two conversions instead of eight, for the simulator's speed on the whole converter. Two codes
# are too few for the fitted error, so convert ends non-zero after printing its codes and power,
# and the target reports the wall time all the same.
timed: synth
	-/usr/bin/time -f "wall %e s" env CRIMSAR_CONVERSIONS=2 $(SIM) convert --corner tt

sample comparator comparator_noise cdac cdac_share powerdown bootstrap_dc: synth
	$(SIM) $@ --corner $(CORNER)

cdac_mismatch: synth
	$(SIM) cdac --corner tt --samples 10

# One mismatch sample a seed, seeds 1 to 10.
comparator_offset: synth
	$(SIM) $@ --corner $(CORNER) --samples 10

# RECORDED RUNS
# Too long for CI. Each prints its figures, which are copied into doc/records.rst.
RECORDS := records/crimsar_records.toml

shared_level: synth
	signoff sim $(RECORDS) shared_level_fast --corner tt

shared_level_slow: synth
	signoff sim $(RECORDS) shared_level_slow --corner ff_hot

# Two conversions are too few for the fitted error, so both runs end non-zero after writing
# their codes and strobes, which the check then compares.
INTEGRATION_RUNS := build/signoff/crimsar_records.sim
integration: synth
	-signoff sim $(RECORDS) convert_two_reference --corner $(CORNER)
	-signoff sim $(RECORDS) convert_two --corner $(CORNER)
	$(PYTHON) scripts/integration_check.py $(INTEGRATION_RUNS).convert_two_reference/spec/convert_two_reference/$(CORNER) \
		$(INTEGRATION_RUNS).convert_two/spec/convert_two/$(CORNER)

# Each recorded sequence runs in its own output folder, so several can run at once.
JOBS ?= 2
RECORD_SIM = signoff sim $(RECORDS) -j $(JOBS) --out build/signoff/records.$@

ltop: synth
	$(RECORD_SIM) ltop --corner ff_hot

clock_insertion: synth
	$(RECORD_SIM) clock_insertion --corner ff_hot

ramp: synth
	$(RECORD_SIM) ramp_top ramp_bottom --corner tt,ss_cold,ff_hot

zero_crossing: synth
	$(RECORD_SIM) zero_crossing --corner tt,ss_cold,ff_hot

bad_inputs: synth
	$(RECORD_SIM) limits_and_abort range_change --corner tt,ff_hot

# Each block's shortest bench at the crossings of the specification's ranges. A failing
# crossing does not stop the others.
CROSSINGS := records/crimsar_crossings.toml
CROSSING_BENCHES := sample cdac cdac_share comparator comparator_noise powerdown two_codes
CROSSING_SIM = signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j $(JOBS)

crossings: synth
	-$(CROSSING_SIM) --corner ss_cold --at vdd=1.32 --out build/signoff/crossings.slow_cold_high_supply
	-$(CROSSING_SIM) --corner ff_hot --at vdd=1.08 --out build/signoff/crossings.fast_hot_low_supply
	-$(CROSSING_SIM) --corner ss_cold_bcs,ff_hot_wcs --out build/signoff/crossings.passives
	-$(CROSSING_SIM) --corner tt --at temp=-40,85 --out build/signoff/crossings.typical_temperatures

# WHOLE SIGN-OFF
signoff: synth
	signoff run $(CONFIG)
	cat signoff/pending

clean:
	rm -rf build
