"""Checkerboard pattern run"""

import os
import sys
from pathlib import Path

from sonde.sequence import (BITS, OUTPUTS, WORDLINES, WORDS, Cycle, bits_ok, check_span, load_waves, stimulus,
                            wordline_faults)

WAVE_FILE = "pattern.dat"


def checkerboard(address):
    return 0x5555 if address % 2 == 0 else 0xAAAA


def inverse(word):
    return word ^ 0xFFFF


def pattern_sequence():
    cycles = [Cycle("idle")]

    # Write the checkerboard, so consecutive rows get opposite data
    for address in range(WORDS):
        cycles.append(Cycle("write", address, checkerboard(address)))

    # Read each word, then write its inverse while Q must hold the word just read
    for address in range(WORDS):
        cycles.append(Cycle("read", address, checkerboard(address)))
        cycles.append(Cycle("write", address, inverse(checkerboard(address))))
    cycles.append(Cycle("idle"))

    # Read the inverse in descending order
    for address in reversed(range(WORDS)):
        cycles.append(Cycle("read", address, inverse(checkerboard(address))))
    cycles.append(Cycle("idle"))
    return cycles


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = pattern_sequence()
    print(f"pattern: reading {folder / WAVE_FILE}")
    time, waves = load_waves(folder / WAVE_FILE, OUTPUTS + WORDLINES)
    check_span(time, cycles)

    faults, largest = wordline_faults(time, waves, cycles, vdd)
    print(f"largest_unselected_wordline_v = {largest:.4f}")
    if faults:
        print(f"pattern: {len(faults)} wordline faults, so no bits_ok is given")
        for fault in faults[:20]:
            print(f"  {fault}")
        return 1

    reads = sum(cycle.operation == "read" for cycle in cycles)
    print(f"pattern: {reads} reads of {BITS} bits checked, each held until the next read")
    print(f"bits_ok = {bits_ok(time, waves, cycles, vdd)}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["stimulus"]:
        sys.stdout.write(stimulus(pattern_sequence(), "sonde/pattern.py"))
        sys.exit(0)
    sys.exit(main())
