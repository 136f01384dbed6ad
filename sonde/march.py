"""March C- reference sequence and trace compare."""

import re
from typing import NamedTuple

WORDS = 16
WIDTH = 16
MASK = (1 << WIDTH) - 1
BACKGROUNDS = (0x0000, 0x5555, 0x3333, 0x0F0F, 0x00FF)

# Each element is a direction and its operations; 1 stands for the inverse of the background
ELEMENTS = (
    ("up", (("write", 0),)),
    ("up", (("read", 0), ("write", 1))),
    ("up", (("read", 1), ("write", 0))),
    ("down", (("read", 0), ("write", 1))),
    ("down", (("read", 1), ("write", 0))),
    ("up", (("read", 0),)),
)

TRACE_LINE = re.compile(r"trace en=([01]) we=([01]) a=([0-9a-f]) d=([0-9a-f]{4})")


class Step(NamedTuple):
    enable: int
    write: int | None
    address: int | None
    data: int | None


# The busy cycle after the last read, in which the controller compares it and drives no access
CHECK_STEP = Step(0, None, None, None)


class TraceCompare(NamedTuple):
    compared: int
    differing: list
    missing: int
    extra: int

    @property
    def failures(self):
        return len(self.differing) + self.missing + self.extra


def describe_step(step):
    if step.enable == 0:
        return "no access"
    return f"{'write' if step.write else 'read'} word {step.address} data 0x{step.data:04X}"


def march_c_minus(backgrounds=BACKGROUNDS, words=WORDS):
    """Every operation of March C- over the words, once for each background."""
    steps = []
    for background in backgrounds:
        for direction, operations in ELEMENTS:
            order = range(words) if direction == "up" else range(words - 1, -1, -1)
            for address in order:
                for kind, inverse in operations:
                    data = background ^ MASK if inverse else background
                    steps.append(Step(1, int(kind == "write"), address, data))
    return steps


def expected_trace(backgrounds=BACKGROUNDS, words=WORDS):
    """The busy cycles of one self-test run: every operation, then the last check."""
    return march_c_minus(backgrounds, words) + [CHECK_STEP]


def parse_trace(lines):
    """Steps from the trace lines of a bench log; any other line is skipped."""
    steps = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.split(" ", 1)[0] != "trace":
            continue
        match = TRACE_LINE.fullmatch(text)
        if not match:
            raise ValueError(f"line {number}: garbled trace line {text!r}")
        enable, write, address, data = match.groups()
        steps.append(Step(int(enable), int(write), int(address, 16), int(data, 16)))
    return steps


def same_step(expected, actual):
    if expected.enable == 0:
        return actual.enable == 0
    return expected == actual


def compare_trace(trace, reference):
    """Each step that differs from the reference, and how many are missing or extra."""
    compared = min(len(trace), len(reference))
    differing = [
        (index, reference[index], trace[index])
        for index in range(compared)
        if not same_step(reference[index], trace[index])
    ]
    return TraceCompare(
        compared=compared,
        differing=differing,
        missing=max(0, len(reference) - len(trace)),
        extra=max(0, len(trace) - len(reference)),
    )
