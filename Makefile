PYTHON ?= python3
CONFIG := signoff/crimsar.toml
CORNER ?= tt
SIM := signoff sim $(CONFIG)

.PHONY: all synth netlists test convert timed sample comparator comparator_noise cdac cdac_mismatch \
	cdac_share powerdown bootstrap_dc comparator_offset shared_level shared_level_slow integration \
	weight_codes ltop clock_insertion ramp zero_crossing bad_inputs pd_entry model_records crossings \
	comparator_overdrive sample_frequency model_runs plots \
	layout kit_rules layout_png model logic flow datasheet signoff clean

all: synth netlists layout

# LOGIC
synth: build/sar/crimsar_sar.spice

build/sar/crimsar_sar.json: rtl/crimsar_sar.sv synth/crimsar_sar.tcl
	mkdir -p build/sar
	TMPDIR=/tmp yosys -q -c synth/crimsar_sar.tcl

build/sar/crimsar_sar.spice: build/sar/crimsar_sar.json scripts/sar_netlist.py
	$(PYTHON) scripts/sar_netlist.py $< $@

# The kit's stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) scripts/flow.py

# GENERATED NETLISTS
# The committed array and driver netlists must equal these; sign-off compares them.
netlists: build/netlists/crimsar_cdac.spice

build/netlists/crimsar_cdac.spice: scripts/cdac_netlist.py
	mkdir -p build/netlists
	$(PYTHON) scripts/cdac_netlist.py --cdac $@ --driver build/netlists/crimsar_dac_driver.spice

# LAYOUT
# The drawn arrays. Magic's own DRC must be clean, or the script exits non-zero.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: build/layout/crimsar_cdac.gds

build/layout/crimsar_cdac.gds: layout/crimsar_cdac.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	test -s $@ || { cat build/layout/magic.log; exit 1; }
	! grep "^Error" build/layout/magic.log
	grep "magic drc" build/layout/magic.log

kit_rules: layout
	$(KLAYOUT_PYTHON) scripts/kit_rules.py build/layout/crimsar_cdac.gds

layout_png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/crimsar_cdac.gds doc/crimsar_cdac.png

# MODEL
# The real-number model around the logic's own RTL, run by scripts/model_run.py
MODEL_SOURCES := rtl/crimsar_sar.sv model/crimsar_frontend.sv model/crimsar_model.sv model/crimsar_model_tb.sv

model: build/model/crimsar_model.vvp

build/model/crimsar_model.vvp: $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(MODEL_SOURCES)

# The self-checking bench, and the reset test on the RTL and on the gates
logic: synth
	$(SIM) logic --corner tt

# TESTS
# Debian's python3 is externally managed, so the tests get a venv of their own from PyPI. A venv
# left half made by a failed install is made again from scratch.
VENV := build/venv

$(VENV)/bin/pytest:
	rm -rf $(VENV)
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir pytest numpy

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# BENCHES, ONE CORNER AT A TIME
# signoff sim prints the figures, and the codes follow from the run folder.
convert: synth layout
	$(SIM) convert --corner $(CORNER); status=$$?; \
	cat build/signoff/crimsar.sim.convert/spec/convert/$(CORNER)/codes.txt; exit $$status

# Two conversions instead of eight, for the simulator's speed on the whole converter. Two codes
# are too few for the fitted error, so convert ends non-zero after printing its codes and power,
# and the target reports the wall time all the same.
timed: synth layout
	-/usr/bin/time -f "wall %e s" env CRIMSAR_CONVERSIONS=2 $(SIM) convert --corner tt

sample comparator comparator_noise cdac_share powerdown bootstrap_dc: synth layout
	$(SIM) $@ --corner $(CORNER)

# The arrays alone, extracted
cdac: layout
	signoff sim signoff/cdac.toml cdac --corner $(CORNER)

cdac_mismatch: layout
	signoff sim signoff/cdac.toml cdac --corner tt --samples 10

# The codes that the weights of a cdac run give for the inputs of a convert run, both at CORNER
WEIGHTS ?= build/signoff/cdac.sim.cdac/spec/cdac/$(CORNER)/weights.txt
CODES ?= build/signoff/crimsar.sim.convert/spec/convert/$(CORNER)/codes.txt

weight_codes:
	$(PYTHON) scripts/weight_codes.py $(WEIGHTS) $(CODES)

# One mismatch sample a seed, seeds 1 to 10.
comparator_offset: synth
	$(SIM) $@ --corner $(CORNER) --samples 10

# RECORDED RUNS
# Too long for CI. Each prints its figures, which are copied into doc/records.rst.
RECORDS := records/crimsar_records.toml

shared_level: synth layout
	signoff sim $(RECORDS) shared_level_fast --corner tt

shared_level_slow: synth layout
	signoff sim $(RECORDS) shared_level_slow --corner ff_hot

# Two conversions are too few for the fitted error, so both runs end non-zero after writing
# their codes and strobes, which the check then compares.
INTEGRATION_RUNS := build/signoff/crimsar_records.sim
integration: synth layout
	-signoff sim $(RECORDS) convert_two_reference --corner $(CORNER)
	-signoff sim $(RECORDS) convert_two --corner $(CORNER)
	$(PYTHON) scripts/integration_check.py $(INTEGRATION_RUNS).convert_two_reference/spec/convert_two_reference/$(CORNER) \
		$(INTEGRATION_RUNS).convert_two/spec/convert_two/$(CORNER)

# Each recorded sequence runs in its own output folder, so several can run at once.
JOBS ?= 2
RECORD_SIM = signoff sim $(RECORDS) -j $(JOBS) --out build/signoff/records.$@

ltop: synth layout
	$(RECORD_SIM) ltop --corner ff_hot

clock_insertion: synth layout
	$(RECORD_SIM) clock_insertion --corner ff_hot

ramp: synth layout
	$(RECORD_SIM) ramp_top ramp_bottom --corner tt,ss_cold,ff_hot

zero_crossing: synth layout
	$(RECORD_SIM) zero_crossing --corner tt,ss_cold,ff_hot

bad_inputs: synth layout
	$(RECORD_SIM) limits_and_abort range_change --corner tt,ff_hot

# PD asserted in state 8, in state 15 and in the wake, with VINP at 0.05 V
pd_entry: synth layout
	$(RECORD_SIM) pd_state8 pd_state15 pd_wake --corner ff_hot,ss_cold

# The model in the slow range at 62.5 kS/s with the slow-range comparator noise, and at ff_hot
# with the comparator noise and the switch's distortion at their rows' limits
model_records: synth layout
	$(RECORD_SIM) model_slow --corner tt,ss_cold,ff_hot
	$(RECORD_SIM) model_at_rows --corner ff_hot

# DATASHEET SWEEPS
# The sign-off's comparator and sample benches swept by signoff's --at: the overdrive from 0.05 LSB
# to full scale, and the input at odd k/32 of 1 MS/s. Each run holds one overdrive or one
# frequency, so JOBS=3 runs three at once.
OVERDRIVES := 0.05,0.1,0.2,0.5,1,2,5,10,20,50,100,200,512
FREQUENCIES := 31250,93750,218750,343750,468750

comparator_overdrive: synth layout
	$(RECORD_SIM) comparator --corner tt,ss_cold,ff_hot --at overdrive=$(OVERDRIVES)

sample_frequency: synth layout
	$(RECORD_SIM) sample --corner tt,ss_cold --at fin=$(FREQUENCIES)

# DATASHEET PLOTS
# The PNGs in doc/ are drawn by scripts/plots.py from the model bench's run folder and the two
# sweeps above, in a venv of their own from PyPI. model_runs runs the model bench at its rows'
# corners and mismatch seeds into MODEL_RUN. The labels name the runs and the commit that they
# were made on, for the notes under each plot.
PLOT_VENV := build/plot_venv
MODEL_RUN ?= build/signoff/crimsar.sim.model/spec/model
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
MODEL_LABEL ?= signoff sim signoff/crimsar.toml model on commit $(RUN_COMMIT)

model_runs: synth layout
	$(SIM) model -j $(JOBS)

$(PLOT_VENV)/installed:
	rm -rf $(PLOT_VENV)
	/usr/bin/python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -m pip install -q --no-cache-dir matplotlib numpy
	touch $@

plots: $(PLOT_VENV)/installed
	MPLBACKEND=Agg $(PLOT_VENV)/bin/python scripts/plots.py --model $(MODEL_RUN) --model-run "$(MODEL_LABEL)" \
		--comparator build/signoff/records.comparator_overdrive/spec/comparator \
		--sample build/signoff/records.sample_frequency/spec/sample \
		--sweep-commit $(RUN_COMMIT) --out doc

# Each block's shortest bench at the crossings of the specification's ranges. A failing
# crossing does not stop the others.
CROSSINGS := records/crimsar_crossings.toml
CROSSING_BENCHES := sample cdac cdac_share comparator comparator_noise powerdown two_codes
CROSSING_SIM = signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j $(JOBS)

crossings: synth layout
	-$(CROSSING_SIM) --corner ss_cold --at vdd=1.32 --out build/signoff/crossings.slow_cold_high_supply
	-$(CROSSING_SIM) --corner ff_hot --at vdd=1.08 --out build/signoff/crossings.fast_hot_low_supply
	-$(CROSSING_SIM) --corner ss_cold_bcs,ff_hot_wcs --out build/signoff/crossings.passives
	-$(CROSSING_SIM) --corner tt --at temp=-40,85 --out build/signoff/crossings.typical_temperatures

# DATASHEET
# The tables of doc/datasheet.md from a finished sign-off. LABEL names the run in the datasheet,
# for example LABEL="clean-clone .ci/run of 457e321".
SPEC_RUN ?= build/signoff/crimsar/spec
CDAC_RUN ?= build/signoff/cdac/spec

datasheet:
	test -n "$(LABEL)" || { echo "give LABEL, the words that name the run" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py doc/datasheet.md --limits signoff/crimsar.limits.toml \
		--limits signoff/crimsar.toml --limits signoff/cdac.limits.toml --run $(SPEC_RUN) "$(LABEL)" --run $(CDAC_RUN) "$(LABEL), signoff/cdac.toml"

# WHOLE SIGN-OFF
signoff: synth layout
	signoff run signoff/cdac.toml
	signoff run $(CONFIG)
	cat signoff/pending

clean:
	rm -rf build
