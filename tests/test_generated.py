"""Committed stimulus files match their generators."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GENERATED = [
    ("sonde.pattern", "stimulus", "benches/pattern_stimulus.sp"),
    ("sonde.access", "stimulus", "benches/access_stimulus.sp"),
    ("sonde.access", "modes-stimulus", "benches/access_modes_stimulus.sp"),
    ("sonde.model", "access-stimulus", "benches/model_access_stimulus.sp"),
    ("sonde.model", "timing-deck", "benches/tran_model_timing.sp"),
    ("sonde.model", "column-deck", "benches/tran_model_column.sp"),
    ("sonde.replica", "read-deck", "benches/tran_replica.sp"),
    ("sonde.replica", "trip-deck", "benches/dc_replica_trip.sp"),
    ("sonde.replica", "cap-deck", "benches/ac_replica_cap.sp"),
    ("sonde.power", "stimulus", "benches/power_stimulus.sp"),
    ("sonde.power", "breakdown-deck", "benches/tran_power_breakdown.sp"),
    ("sonde.sleep_entry", "stimulus", "benches/sleep_entry_stimulus.sp"),
    ("sonde.sleep_current", "deck", "benches/op_sleep_current.sp"),
    ("sonde.sequence", "initial", "benches/initial_state.sp"),
    ("sonde.retention", "stimulus", "benches/retention_stimulus.sp"),
    ("sonde.retention", "deck", "benches/tran_retention.sp"),
    ("sonde.clamp", "deck", "benches/tran_clamp.sp"),
    ("sonde.clamp", "startup-deck", "benches/tran_clamp_startup.sp"),
    ("sonde.clamp", "entry-deck", "benches/tran_clamp_entry.sp"),
]


@pytest.mark.parametrize("module, verb, path", GENERATED)
def test_committed_equals_generated(module, verb, path):
    print(f"python3 -m {module} {verb} against {path}")
    made = subprocess.run([sys.executable, "-m", module, verb], cwd=ROOT, capture_output=True, text=True, check=True)
    assert made.stdout == (ROOT / path).read_text()


def test_array_netlist_matches_script():
    print("cells/sonde_array.py against cells/sonde_array.sp")
    sys.path.insert(0, str(ROOT / "cells"))
    import sonde_array

    assert sonde_array.netlist() == (ROOT / "cells/sonde_array.sp").read_text()


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_replica_on_ports_agree():
    print("replica on-ports of cells/sonde_array.py against layout/sonde_array.py")
    schematic = load("cells/sonde_array.py", "schematic_array")
    drawn = load("layout/sonde_array.py", "drawn_array")
    assert schematic.REPLICA_ON_PORTS == drawn.REPLICA_ON_PORTS
    print("replica on-ports of the replica bench against the array")
    from sonde import replica
    assert replica.REPLICA_ON_PORTS == schematic.REPLICA_ON_PORTS
    assert (schematic.ROWS, schematic.COLUMNS) == (drawn.ROWS, drawn.COLUMNS)
