# sonde-ram build and sign-off

PYTHON ?= python3
CONFIG = signoff/sonde_ram.toml
CORNER ?= tt

.PHONY: test unit signoff pending generated pattern bench sa_offset_100 clean

test: unit signoff pending

unit:
	$(PYTHON) -m pytest

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

generated:
	$(PYTHON) cells/sonde_array.py
	$(PYTHON) -m sonde.pattern stimulus > benches/pattern_stimulus.sp
	$(PYTHON) -m sonde.access stimulus > benches/access_stimulus.sp
	$(PYTHON) -m sonde.power stimulus > benches/power_stimulus.sp
	$(PYTHON) -m sonde.sleep_entry stimulus > benches/sleep_entry_stimulus.sp
	$(PYTHON) -m sonde.sequence initial > benches/initial_state.sp
	$(PYTHON) -m sonde.retention stimulus > benches/retention_stimulus.sp
	$(PYTHON) -m sonde.retention deck > benches/tran_retention.sp

# The main job: the checkerboard pattern on the whole macro at one corner
pattern:
	signoff sim $(CONFIG) pattern --corner $(CORNER)

# Any one bench while designing, for example make bench BENCH=access CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Offset sigma over 100 mismatch samples at the worst corner, a record kept outside CI
SA_CORNER ?= ff
sa_offset_100:
	signoff sim $(CONFIG) sa_offset --corner $(SA_CORNER) --samples 100 -j 2 --out build/sa_offset_100

clean:
	rm -rf build
