"""Sleep entry right after a write"""

import os
import sys
from pathlib import Path

from sonde.sequence import (BITS, OUTPUTS, WORDLINES, Cycle, bits_ok, check_span, load_waves, stimulus,
                            wordline_faults)

WAVE_FILE = "sleep_entry.dat"
ADDRESS = 3
WORD = 0x5AA5


def sleep_entry_sequence():
    """The write is registered on one edge and SLEEP on the next, with EN low."""
    return [
        Cycle("idle"),
        Cycle("write", ADDRESS, WORD),
        Cycle("idle", sleep=True),
        Cycle("idle", sleep=True),
        Cycle("idle", sleep=True),
        Cycle("idle"),
        Cycle("read", ADDRESS, WORD),
        Cycle("idle"),
    ]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = sleep_entry_sequence()
    print(f"sleep_entry: reading {folder / WAVE_FILE}")
    time, waves = load_waves(folder / WAVE_FILE, OUTPUTS + WORDLINES)
    check_span(time, cycles)

    faults, largest = wordline_faults(time, waves, cycles, vdd)
    print(f"largest_unselected_wordline_v = {largest:.4f}")
    if faults:
        print(f"sleep_entry: {len(faults)} wordline faults, so no bits_ok is given")
        for fault in faults[:20]:
            print(f"  {fault}")
        return 1

    print(f"sleep_entry: word {ADDRESS} written with {WORD:#06x}, SLEEP registered on the next edge, then woken and read")
    print(f"bits_ok = {bits_ok(time, waves, cycles, vdd)}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["stimulus"]:
        sys.stdout.write(stimulus(sleep_entry_sequence(), "sonde/sleep_entry.py"))
        sys.exit(0)
    sys.exit(main())
