# GUNDAR build, main job and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gundar.toml

SEQ_NETLIST := build/seq/gundar_seq.spice
GENERATED := cells/gundar_array.spice benches/pattern_stimulus.spice benches/pattern_schedule.csv \
	benches/access_stimulus.spice benches/power_stimulus.spice benches/sleep_stimulus.spice \
	benches/wake.sp benches/inrush.sp benches/vret_lead.sp

.PHONY: all netlists pattern test pytest seq-sim signoff-run clean vret-lead inrush crossings write-modes setup-hold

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

benches/wake.sp benches/inrush.sp benches/vret_lead.sp &: benches/gen_wake.py
	$(PYTHON) benches/gen_wake.py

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

# A whole-macro deck holds about 3.5 GB, so no more than five run at once on 24 GB.
SIGNOFF_JOBS ?= 5

clean:
	rm -rf build

# recorded runs outside CI (signoff run leaves out a bench that no row uses)
vret-lead:
	$(SIGNOFF) sim $(CONFIG) vret_lead --corner tt_025C_1v20,ff_085C_1v32 --out build/records/vret_lead -j 2

inrush:
	$(SIGNOFF) sim $(CONFIG) inrush --corner ff_085C_1v32,ss_000C_1v08 --out build/records/inrush -j 2

# Each block's shortest bench at the crossings of the specification's ranges: the ff section at
# 85 C and 1.08 V, the fs section at 0 C and the sf section at 85 C (ss_000C_1v08 runs in CI).
CROSSING_BENCHES := wm rsnm sa_offset clamp wake

crossings: netlists
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_085C_1v32 --at vdd=1.08 --samples 0 --out build/records/crossings/ff_1v08 -j 2
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner fs_085C_1v08 --at temp=0 --samples 0 --out build/records/crossings/fs_000C -j 2
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner sf_000C_1v08 --at temp=85 --samples 0 --out build/records/crossings/sf_085C -j 2

setup-hold:
	$(SIGNOFF) sim $(CONFIG) setup_hold --corner ss_000C_1v08,ff_085C_1v32 --out build/records/setup_hold -j 2

# Table 1's write against the write with WWL held low, 30 seeds at the two write corners
write-modes:
	$(SIGNOFF) sim $(CONFIG) wm_window --corner ss_000C_1v08,fs_085C_1v08 --samples 30 --at write_mode=1,2 --out build/records/write_modes -j 2
