# sonde-ram build and sign-off

PYTHON ?= python3
CONFIG = signoff/sonde_ram.toml
CORNER ?= tt

.PHONY: test unit signoff pending generated pattern bench clean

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
	$(PYTHON) -m sonde.clamp deck > benches/tran_clamp.sp
	$(PYTHON) -m sonde.clamp startup-deck > benches/tran_clamp_startup.sp

# The main job: the checkerboard pattern on the whole macro at one corner
pattern:
	signoff sim $(CONFIG) pattern --corner $(CORNER)

# Any one bench while designing, for example make bench BENCH=access CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
