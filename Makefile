# GUNDAR build, main job and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gundar.toml

# A whole-macro deck holds 3.5 GB of the kit's model copies, and ngspice runs it about 14% faster
# on huge pages, with the same results, so glibc's allocator asks for them
export GLIBC_TUNABLES := $(if $(GLIBC_TUNABLES),$(GLIBC_TUNABLES):)glibc.malloc.hugetlb=1

SEQ_NETLIST := build/seq/gundar_seq.spice
GENERATED := cells/gundar_array.spice benches/pattern_stimulus.spice benches/pattern_schedule.csv \
	benches/access_stimulus.spice benches/power_stimulus.spice benches/sleep_stimulus.spice \
	benches/wake.sp benches/inrush.sp benches/vret_lead.sp benches/setup_hold_load.spice \
	benches/array_split_ic.spice benches/wake_entry_stimulus.spice benches/wake_entry_schedule.csv
LAYOUT := build/layout/gundar_bitcell.gds build/layout/gundar_array.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout layout-png access-corners sa-offset-corners pattern test pytest seq-sim signoff-run clean vret-lead inrush q-path crossings write-modes setup-hold input-path wm-column write-edges wake-entry results-table

all: netlists layout

netlists: $(SEQ_NETLIST) $(GENERATED)

# drawn bitcell and array
layout: $(LAYOUT)

build/layout/gundar_bitcell.gds build/layout/gundar_bitcell.pitch &: layout/gundar_bitcell.tcl
	$(MAGIC) layout/gundar_bitcell.tcl < /dev/null

build/layout/gundar_array.gds: layout/gundar_array.tcl build/layout/gundar_bitcell.pitch
	$(MAGIC) layout/gundar_array.tcl < /dev/null

# sequencer, RTL to a SPICE netlist of kit cells
build/seq/gundar_seq.json: rtl/gundar_seq.sv scripts/synth_seq.tcl
	yosys -q -c scripts/synth_seq.tcl

$(SEQ_NETLIST): build/seq/gundar_seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py build/seq/gundar_seq.json $@

# typed-out netlists and stimulus, committed beside their generators
cells/gundar_array.spice: cells/gen_array.py cells/gundar_bitcell.spice
	$(PYTHON) cells/gen_array.py

benches/pattern_stimulus.spice benches/pattern_schedule.csv &: benches/gen_pattern.py
	$(PYTHON) benches/gen_pattern.py

benches/access_stimulus.spice benches/power_stimulus.spice benches/sleep_stimulus.spice &: benches/gen_stimulus.py benches/gen_pattern.py
	$(PYTHON) benches/gen_stimulus.py

benches/wake_entry_stimulus.spice benches/wake_entry_schedule.csv &: benches/gen_wake_entry.py benches/gen_pattern.py
	$(PYTHON) benches/gen_wake_entry.py

benches/wake.sp benches/inrush.sp benches/vret_lead.sp &: benches/gen_wake.py benches/cell_loads.py cells/gundar_bitcell.spice
	$(PYTHON) benches/gen_wake.py

benches/array_split_ic.spice: benches/gen_array_split.py cells/gundar_array.spice
	$(PYTHON) benches/gen_array_split.py

benches/setup_hold_load.spice: benches/gen_setup_hold_load.py benches/cell_loads.py cells/gundar_bitcell.spice
	$(PYTHON) benches/gen_setup_hold_load.py

# main job: the pattern at the typical corner
pattern: netlists layout
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt_025C_1v20

# tests
# The unit tests and the sequencer's logic benches run beside the sign-off, which sets CI's length,
# and their output is printed once they end, before the sign-off's own last lines.
test:
	$(MAKE) --no-print-directory signoff-run WITH_UNIT_TESTS=1

pytest: netlists
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

seq-sim: $(SEQ_NETLIST)
	bash scripts/sim_seq.sh

# The other configurations run beside the macro's on the three cores that its five whole-macro
# decks leave, in two chains: the bitcell's, then the unit tests; the sequencing blocks', then the
# array's, whose extracted deck then meets fewer of the macro's first pattern runs. Their logs are
# printed once all have ended, so the last line is still a verdict.
WITH_UNIT_TESTS ?=
signoff-run: netlists layout
	mkdir -p build
	@echo "Open items (signoff/pending):"; test -f signoff/pending && { grep -v '^#' signoff/pending || echo "(none)"; }
	rm -f build/*.status
	{ $(SIGNOFF) run signoff/bitcell.toml -j $(BITCELL_JOBS) > build/signoff-bitcell.log 2>&1; echo $$? > build/bitcell.status; \
	  if [ -n "$(WITH_UNIT_TESTS)" ]; then $(MAKE) --no-print-directory pytest seq-sim > build/unit-tests.log 2>&1; echo $$? > build/unit.status; fi; } & first=$$!; \
	{ $(SIGNOFF) run signoff/sequencing.toml -j $(SIDE_JOBS) > build/signoff-sequencing.log 2>&1; echo $$? > build/sequencing.status; \
	  $(SIGNOFF) run signoff/array.toml -j $(SIDE_JOBS) > build/signoff-array.log 2>&1; echo $$? > build/array.status; } & second=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS); macro=$$?; \
	wait $$first; wait $$second; \
	if [ -n "$(WITH_UNIT_TESTS)" ]; then cat build/unit-tests.log; fi; \
	cat build/signoff-bitcell.log build/signoff-sequencing.log build/signoff-array.log; \
	ok=1; for part in bitcell sequencing array $(if $(WITH_UNIT_TESTS),unit,); do \
	  test "$$(cat build/$$part.status 2>/dev/null)" = 0 || { echo "$$part did not pass"; ok=0; }; done; \
	test $$macro -eq 0 && test $$ok -eq 1

# A whole-macro deck holds about 3.7 GB, so no more than five run at once on 24 GB.
SIGNOFF_JOBS ?= 5

# Beside five whole-macro decks there is room for one deck of the sequencing blocks (up to 1.8 GB)
# or of the extracted array (2.4 GB) at a time, and the bitcell's retention samples are small.
SIDE_JOBS ?= 1
BITCELL_JOBS ?= 2

clean:
	rm -rf build

# recorded runs outside CI (signoff run leaves out a bench that no row uses)
vret-lead:
	$(SIGNOFF) sim $(CONFIG) vret_lead --corner tt_025C_1v20,ff_085C_1v32 --out build/records/vret_lead -j 2

inrush:
	$(SIGNOFF) sim $(CONFIG) inrush --corner ff_085C_1v32,ss_000C_1v08 --out build/records/inrush -j 2

# the Q pins' read edge, clamp and clamped leakage of the sense block alone
q-path: netlists
	$(SIGNOFF) sim $(CONFIG) q_path --corner tt_025C_1v20,ss_000C_1v08,ff_085C_1v32,sf_000C_1v08,fs_085C_1v08 --out build/records/q_path -j 5

# Each block's shortest bench at the crossings of the specification's ranges: the ff section at
# 85 C and 1.08 V, the fs section at 0 C and the sf section at 85 C (ss_000C_1v08 runs in CI).
CROSSING_BENCHES := wm rsnm sa_offset clamp wake

crossings: netlists
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_085C_1v32 --at vdd=1.08 --samples 0 --out build/records/crossings/ff_1v08 -j 2
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner fs_085C_1v08 --at temp=0 --samples 0 --out build/records/crossings/fs_000C -j 2
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner sf_000C_1v08 --at temp=85 --samples 0 --out build/records/crossings/sf_085C -j 2

# read access and the split at SAE at every corner, 0 and 85 C (the row runs at ss_000C_1v08)
access-corners: netlists layout
	$(SIGNOFF) sim $(CONFIG) access --corner tt_025C_1v20,ff_085C_1v32,sf_000C_1v08,fs_085C_1v08,ss_000C_1v08 --at temp=0,85 --out build/records/access_corners -j 5

# the sense amplifier's offset, 200 seeds at every corner (the row runs at tt_025C_1v20)
sa-offset-corners: netlists
	$(SIGNOFF) sim $(CONFIG) sa_offset --corner tt_025C_1v20,ss_000C_1v08,ff_085C_1v32,sf_000C_1v08,fs_085C_1v08 --samples 200 --out build/records/sa_offset -j 5

# pictures of the drawn cell and the array corner in doc/
layout-png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py --layout build/layout --out doc

setup-hold:
	$(SIGNOFF) sim $(CONFIG) setup_hold --corner ss_000C_1v08,ff_085C_1v32 --out build/records/setup_hold -j 2

# the wake and the sleep entry in 24 cycles, two whole-macro decks
wake-entry: netlists layout
	$(SIGNOFF) sim $(CONFIG) wake_entry --corner tt_025C_1v20 --at vdd=0.9,1.2 --out build/records/wake_entry -j 2

# the input path under the pattern's timing at 0.9 V, and with every input change 1.5 and 2 ns earlier
input-path:
	$(SIGNOFF) sim $(CONFIG) input_path --corner tt_025C_1v20 --at vdd=0.9 --at advance=0,1.5e-9,2e-9 --out build/records/input_path/0v9 -j 1
	$(SIGNOFF) sim $(CONFIG) input_path --corner ss_000C_1v08,ff_085C_1v32,tt_025C_1v20 --out build/records/input_path/corners -j 1

# Table 1's write against the write with WWL held low, 30 seeds at the two write corners
write-modes:
	$(SIGNOFF) sim $(CONFIG) wm_window --corner ss_000C_1v08,fs_085C_1v08 --samples 30 --at write_mode=1,2 --out build/records/write_modes -j 2

# the write through the column slice, 200 seeds at the two write corners
wm-column: netlists layout
	$(SIGNOFF) sim $(CONFIG) wm_column --corner ss_000C_1v08 --samples 200 --out build/records/wm_column/ss_000C_1v08
	$(SIGNOFF) sim $(CONFIG) wm_column --corner fs_085C_1v08 --samples 200 --out build/records/wm_column/fs_085C_1v08

# the control block's write edges that the wm_column sources copy
write-edges: netlists
	$(SIGNOFF) sim $(CONFIG) write_edges --corner ss_000C_1v08,fs_085C_1v08 --out build/records/write_edges -j 2

# Datasheet curves in doc/, drawn from the records below. The plots need matplotlib
# (python3 -m pip install matplotlib), which CI does not install.
DATASHEET := build/records/datasheet
DATASHEET_RUN := $(SIGNOFF) sim $(CONFIG)

.PHONY: datasheet-runs datasheet-plots

# access and sleep are whole-macro decks of about 3.5 GB each, so five at once at most
datasheet-runs: netlists layout
	$(DATASHEET_RUN) access --corner ss_000C_1v08,tt_025C_1v20,ff_085C_1v32 --at temp=0,25,50,85 --out $(DATASHEET)/access -j 5
	$(DATASHEET_RUN) sleep --corner ff_085C_1v32,tt_025C_1v20 --at temp=0,25,50,85 --out $(DATASHEET)/sleep -j 5
	$(DATASHEET_RUN) wm --corner ss_000C_1v08 --samples 200 --out $(DATASHEET)/wm -j 2
	$(DATASHEET_RUN) rsnm --corner ss_000C_1v08 --at vdd=1.08 --samples 200 --out $(DATASHEET)/rsnm -j 2

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --access $(DATASHEET)/access --sleep $(DATASHEET)/sleep \
		--wm $(DATASHEET)/wm --rsnm $(DATASHEET)/rsnm --out doc

# every row at every corner into the README and the datasheet, from the last signoff run
RESULTS_RUN ?= the last signoff run of this tree
results-table:
	$(PYTHON) scripts/results_table.py --config signoff/gundar.toml --values build/signoff/gundar/spec/values.csv \
		--config signoff/sequencing.toml --values build/signoff/sequencing/spec/values.csv \
		--config signoff/array.toml --values build/signoff/array/spec/values.csv \
		--config signoff/bitcell.toml --values build/signoff/bitcell/spec/values.csv --run "$(RESULTS_RUN)" README.md doc/datasheet.md

# Retention records outside CI, extracted cell, 200 seeds at every corner, 0 and 85 C: the hold margin
# at 0.8 V (the conditions of the retention_hold row) and at the lowest VRET of the datasheet (0.8 V
# less 5%), and the data-retention voltage of each seed. Each run writes its table beside it.
RETENTION := build/records/retention
RETENTION_CORNERS := tt_025C_1v20,ss_000C_1v08,ff_085C_1v32,sf_000C_1v08,fs_085C_1v08
RETENTION_LOW_VRET := 0.76
RETENTION_RUN := $(SIGNOFF) sim signoff/bitcell.toml
RETENTION_TABLE := $(PYTHON) benches/retention_table.py --samples 200 --corners $(RETENTION_CORNERS)

.PHONY: retention-records retention-0v8 retention-low retention-drv

retention-records: retention-0v8 retention-low retention-drv

retention-0v8: layout
	$(RETENTION_RUN) retention --corner $(RETENTION_CORNERS) --at temp=0,85 --samples 200 --out $(RETENTION)/vret_0v8 -j 2
	$(RETENTION_TABLE) --figure retention_mv $(RETENTION)/vret_0v8/spec/retention > $(RETENTION)/vret_0v8.md

retention-low: layout
	$(RETENTION_RUN) retention --corner $(RETENTION_CORNERS) --at temp=0,85 --at vret=$(RETENTION_LOW_VRET) --samples 200 --out $(RETENTION)/vret_low -j 2
	$(RETENTION_TABLE) --figure retention_mv $(RETENTION)/vret_low/spec/retention > $(RETENTION)/vret_low.md

retention-drv: layout
	$(RETENTION_RUN) retention_drv --corner $(RETENTION_CORNERS) --at temp=0,85 --samples 200 --out $(RETENTION)/drv -j 2
	$(RETENTION_TABLE) --figure retention_drv_mv $(RETENTION)/drv/spec/retention_drv > $(RETENTION)/drv.md

# Sleep current, recorded runs outside CI. The breakdown puts each block and device group of the
# sleeping macro on a supply of its own. The sleep bench is a whole-macro deck of about 3.5 GB, so
# two run at once, and clock_running=0 holds CLK low.
.PHONY: sleep-breakdown sleep-corners sleep-checks

sleep-breakdown: netlists layout
	$(SIGNOFF) sim $(CONFIG) sleep_breakdown --corner ff_085C_1v32,tt_025C_1v20 --out build/records/sleep_breakdown -j 2

SLEEP_CORNERS := ff_085C_1v32 tt_025C_1v20 fs_085C_1v08 ss_000C_1v08 sf_000C_1v08

sleep-corners: netlists layout
	for corner in $(SLEEP_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) sleep --corner $$corner --at temp=0,85 --at clock_running=1,0 \
			--out build/records/sleep_corners/$$corner -j 2 || exit 1; \
	done

# the wake and the active power again after a change to the header or the rail select
sleep-checks: netlists layout
	$(SIGNOFF) sim $(CONFIG) wake --corner ff_085C_1v32,ss_000C_1v08 --out build/records/sleep_checks/wake -j 2
	$(SIGNOFF) sim $(CONFIG) power --corner tt_025C_1v20 --out build/records/sleep_checks/power
