# sonde-ram build and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG = signoff/sonde_ram.toml
CONFIGS = signoff/sonde_array.toml signoff/sonde_ram.toml
CORNER ?= tt

.PHONY: test unit rules signoff pending generated layout crossings pattern bench power_breakdown sa_offset_100 sleep_current sleep_register bist bist_flow bist_layout model_random plots clean

test: unit layout rules signoff pending

unit:
	$(PYTHON) -m pytest

# Own measurement of LU.b and the wide-line spacing on the drawn GDS
rules: layout
	$(PYTHON) layout/check_rules.py build/gds/sonde_bitcell_tile.gds build/gds/sonde_array.gds

# Every configuration runs whole, and a failing one fails the target after the others have run
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

generated:
	$(PYTHON) cells/sonde_array.py
	$(PYTHON) -m sonde.pattern stimulus > benches/pattern_stimulus.sp
	$(PYTHON) -m sonde.access stimulus > benches/access_stimulus.sp
	$(PYTHON) -m sonde.access modes-stimulus > benches/access_modes_stimulus.sp
	$(PYTHON) -m sonde.power stimulus > benches/power_stimulus.sp
	$(PYTHON) -m sonde.power breakdown-deck > benches/tran_power_breakdown.sp
	$(PYTHON) -m sonde.sleep_entry stimulus > benches/sleep_entry_stimulus.sp
	$(PYTHON) -m sonde.sequence initial > benches/initial_state.sp
	$(PYTHON) -m sonde.retention stimulus > benches/retention_stimulus.sp
	$(PYTHON) -m sonde.retention deck > benches/tran_retention.sp
	$(PYTHON) -m sonde.sleep_current deck > benches/op_sleep_current.sp
	$(PYTHON) -m sonde.clamp deck > benches/tran_clamp.sp
	$(PYTHON) -m sonde.clamp startup-deck > benches/tran_clamp_startup.sp
	$(PYTHON) -m sonde.clamp entry-deck > benches/tran_clamp_entry.sp
	$(PYTHON) -m sonde.model timing-deck > benches/tran_model_timing.sp
	$(PYTHON) -m sonde.model column-deck > benches/tran_model_column.sp
	$(PYTHON) -m sonde.model access-stimulus > benches/model_access_stimulus.sp
	$(PYTHON) -m sonde.replica read-deck > benches/tran_replica.sp
	$(PYTHON) -m sonde.replica trip-deck > benches/dc_replica_trip.sp
	$(PYTHON) -m sonde.replica cap-deck > benches/ac_replica_cap.sp

# Drawn cell tile and array, written to build/gds (needs the klayout module)
layout:
	$(PYTHON_EXE) layout/sonde_array.py

# Each block's shortest bench at the crossings of the specification's ranges, outside CI;
# writes doc/crossings.rst
# Four crossings at once on two cores each
crossings: layout
	$(PYTHON) -m sonde.crossings -j 2 --parallel 4

# The main job: the checkerboard pattern on the whole macro at one corner
pattern: layout
	signoff sim $(CONFIG) pattern --corner $(CORNER)

# Any one bench while designing, for example make bench BENCH=access CORNER=ss
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Active power split by block, a record kept outside CI (one run, about the power bench's time)
# The deck carries its own copy of the macro, so it is written again before each run.
BREAKDOWN_OUT ?= build/power_breakdown
power_breakdown: layout
	$(PYTHON) -m sonde.power breakdown-deck > benches/tran_power_breakdown.sp
	$(PYTHON) -m sonde.power breakdown-config > build/power_breakdown.toml
	signoff sim build/power_breakdown.toml power_breakdown --corner $(CORNER) --out $(BREAKDOWN_OUT)

# Offset sigma over 100 mismatch samples at the worst corner, a record kept outside CI
SA_CORNER ?= ff
sa_offset_100:
	signoff sim $(CONFIG) sa_offset --corner $(SA_CORNER) --samples 100 -j 2 --out build/sa_offset_100

# Sleep current against temperature at ff, 1.32 V, from the operating point, and its plot
SLEEP_TEMPS = -40,-15,10,35,60,85
sleep_current: layout
	signoff sim $(CONFIG) sleep_current --corner ff --at vdd=1.32 --at temp=$(SLEEP_TEMPS) -j 2 --out build/sleep_current
	$(PYTHON) -m sonde.sleep_current plot build/sleep_current doc/sleep_current.png

# Sleep register at the five corners, with its setup, hold and 30 mismatch samples, outside CI
sleep_register:
	$(PYTHON) -m sonde.sleep_register --out build/sleep_register

# Self-test bench alone, outside signoff
bist:
	$(PYTHON) -m sonde.bist

# Self-test controller through the OpenROAD flow, and its picture for the datasheet
bist_flow:
	bash flow/bist_flow.sh

bist_layout: bist_flow
	klayout -zz -r flow/bist_layout.py -rd gds=build/bist_flow/results/ihp-sg13g2/sonde_bist/base/6_final.gds -rd png=doc/bist_layout.png

# 100,000 random reads, writes, idle and sleep cycles of the model against a reference memory,
# a record kept outside CI (doc/records.rst)
RANDOM_CYCLES ?= 100000
RANDOM_SEED ?= 1
model_random:
	mkdir -p build/model_random
	iverilog -g2012 -o build/model_random/random.vvp -Psonde_ram_model_random_tb.CYCLES=$(RANDOM_CYCLES) \
		-Psonde_ram_model_random_tb.SEED=$(RANDOM_SEED) rtl/sonde_ram_model.sv tb/sonde_ram_model_random_tb.sv
	vvp -n build/model_random/random.vvp | tee build/model_random/random.log
	@! grep -q "^error" build/model_random/random.log

# Datasheet plots in doc/ from the sign-off run in build/signoff (make signoff first)
plots:
	$(PYTHON) doc/plots.py build/signoff

clean:
	rm -rf build
