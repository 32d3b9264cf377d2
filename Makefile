# GUNDAR build, main job and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gundar.toml

SEQ_NETLIST := build/seq/gundar_seq.spice
GENERATED := cells/gundar_array.spice benches/pattern_stimulus.spice benches/pattern_schedule.csv \
	benches/access_stimulus.spice benches/power_stimulus.spice benches/sleep_stimulus.spice

.PHONY: all netlists pattern test pytest seq-sim signoff-run clean

all: netlists

netlists: $(SEQ_NETLIST) $(GENERATED)

# sequencer, RTL to a SPICE netlist of kit cells
build/seq/gundar_seq.json: rtl/gundar_seq.sv scripts/synth_seq.tcl
	yosys -q -c scripts/synth_seq.tcl

$(SEQ_NETLIST): build/seq/gundar_seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py build/seq/gundar_seq.json $@

# typed-out netlists and stimulus, committed beside their generators
cells/gundar_array.spice: cells/gen_array.py
	$(PYTHON) cells/gen_array.py

benches/pattern_stimulus.spice benches/pattern_schedule.csv &: benches/gen_pattern.py
	$(PYTHON) benches/gen_pattern.py

benches/access_stimulus.spice benches/power_stimulus.spice benches/sleep_stimulus.spice &: benches/gen_stimulus.py benches/gen_pattern.py
	$(PYTHON) benches/gen_stimulus.py

# main job: the pattern at the typical corner
pattern: netlists
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt_025C_1v20

# tests
test: pytest seq-sim signoff-run

pytest: netlists
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

seq-sim: $(SEQ_NETLIST)
	bash scripts/sim_seq.sh

signoff-run: netlists
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS)

SIGNOFF_JOBS ?= 6

clean:
	rm -rf build
