"""Sleep entry right after a write"""

import os
import sys
from pathlib import Path

from sonde.sequence import (BITS, OUTPUTS, SAMPLE_NS, WORDLINES, Cycle, bits_ok, check_span, edge_ns, load_waves,
                            logic_level, sample, stimulus, wordline_faults)

WAVE_FILE = "sleep_entry.dat"
ADDRESS = 3
WORD = 0x5AA5

# Q starts low from the operating point (the shared initial state)
Q_START = 0x0000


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

    # Q keeps its start value through the write, sleep entry, sleep and wake, up to the read
    first_read = next(index for index, cycle in enumerate(cycles) if cycle.operation == "read")
    held = 0
    for bit in range(BITS):
        levels = [logic_level(sample(time, waves[f"q{bit}"], edge_ns(index) + SAMPLE_NS), vdd)
                  for index in range(first_read)]
        held += all(level == (Q_START >> bit & 1) for level in levels)
    print(f"q_held_bits = {held}")

    print(f"sleep_entry: word {ADDRESS} written with {WORD:#06x}, SLEEP registered on the next edge, then woken and read")
    print(f"bits_ok = {bits_ok(time, waves, cycles, vdd)}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["stimulus"]:
        sys.stdout.write(stimulus(sleep_entry_sequence(), "sonde/sleep_entry.py"))
        sys.exit(0)
    sys.exit(main())
