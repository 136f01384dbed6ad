"""Active power run"""

import sys

from sonde.sequence import Cycle, edge_ns, stimulus

PAIRS = 10


def data_words(count, seed=0xACE1):
    """Fixed 16-bit Galois LFSR words, so every write changes about half the bits."""
    state = seed
    for _ in range(count):
        for _ in range(16):
            state = (state >> 1) ^ (0xB400 if state & 1 else 0)
        yield state


def power_sequence():
    cycles = [Cycle("idle")]
    for address, word in enumerate(data_words(PAIRS)):
        cycles.append(Cycle("write", address, word))
        cycles.append(Cycle("read", address, word))
    cycles.append(Cycle("idle"))
    return cycles


def window_ns():
    """The measured cycles, from the first write edge to the edge after the last read."""
    cycles = power_sequence()
    return edge_ns(1), edge_ns(len(cycles) - 1)


if __name__ == "__main__":
    if sys.argv[1:] == ["stimulus"]:
        sys.stdout.write(stimulus(power_sequence(), "sonde/power.py"))
        sys.exit(0)
    if sys.argv[1:] == ["window"]:
        print(*window_ns())
        sys.exit(0)
    sys.exit("usage: python3 -m sonde.power stimulus|window")
