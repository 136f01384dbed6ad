"""March C- self-test bench around the macro model."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from sonde import march

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "sonde_bist.sv"
MODEL = ROOT / "rtl" / "sonde_ram_model.sv"
BENCH = ROOT / "tb" / "tb_bist.sv"
RESET_BENCH = ROOT / "tb" / "tb_bist_reset.sv"
CASES = ROOT / "tests" / "cases"

TOOLS = ("verilator", "iverilog", "vvp", "patch")
TOOL_TIMEOUT_S = 300
BUILD_JOBS = 2

VREF_V = 1.08
VDD_V = 1.2
VSS_V = 0.0

FUNCTIONAL_BASE = 0xA5C3
FUNCTIONAL_PHASES = ("reset", "done")

OUTPUT_WIDTHS = {
    "ram_en": 1,
    "ram_we": 1,
    "ram_a": 4,
    "ram_d": 16,
    "bist_busy": 1,
    "bist_done": 1,
    "bist_fail": 1,
}
RESET_SAMPLES = ("reset_no_clock", "reset_clocked", "released")


class Model(NamedTuple):
    name: str
    patch: str | None
    fails: bool


MODELS = (
    Model("good", None, False),
    Model("stuck_bit", "bist_model_stuck_bit.patch", True),
    Model("aliased_address", "bist_model_aliased_address.patch", True),
    Model("word_coupling", "bist_model_word_coupling.patch", True),
    Model("coupling_below", "bist_model_coupling_below.patch", True),
    Model("coupling_above", "bist_model_coupling_above.patch", True),
)


class BenchError(RuntimeError):
    pass


def run_tool(command, folder, log_name):
    print(f"running {Path(str(command[0])).name}, log in {log_name}", flush=True)
    try:
        result = subprocess.run(
            [str(part) for part in command], cwd=folder,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TOOL_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TOOL_TIMEOUT_S} s") from None
    (folder / log_name).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_name}\n{tail}")
    return result.stdout


def module_name(model):
    return f"sonde_ram_model_{model.name}"


def model_copy(model, folder):
    """The model with its test patch applied and its module renamed."""
    tree = folder / "models" / model.name
    if tree.exists():
        shutil.rmtree(tree)
    (tree / "rtl").mkdir(parents=True)
    source = tree / "rtl" / MODEL.name
    shutil.copyfile(MODEL, source)

    # apply the test bug exactly, with no fuzz
    if model.patch:
        patch = CASES / model.patch
        if not patch.is_file():
            raise BenchError(f"{patch} is missing")
        if not patch.read_text().startswith("Deliberate test bug"):
            raise BenchError(f"{patch.name} does not begin by saying it is a deliberate test bug")
        run_tool(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
                  "-d", tree, "-i", patch], folder, f"patch_{model.name}.log")
        if source.read_text() == MODEL.read_text():
            raise BenchError(f"{patch.name} left the model unchanged")

    # rename the module so that every copy fits one build
    text, renamed = re.subn(r"^module sonde_ram_model\b", f"module {module_name(model)}",
                            source.read_text(), flags=re.MULTILINE)
    if renamed != 1:
        raise BenchError(f"{model.name}: found {renamed} sonde_ram_model modules to rename")
    copy = folder / f"{module_name(model)}.sv"
    copy.write_text(text)
    return copy


def selector_text(models):
    lines = [
        "// Model copies for the self-test bench, written by sonde.bist",
        "",
        "module bist_model_select #(",
        "    parameter int MODEL = 0",
        ") (",
        "    input  logic        CLK,",
        "    input  logic        EN,",
        "    input  logic        WE,",
        "    input  logic        SLEEP,",
        "    input  logic [3:0]  A,",
        "    input  logic [15:0] D,",
        "    output logic [15:0] Q",
        ");",
        "    case (MODEL)",
    ]
    for index, model in enumerate(models):
        lines.append(f"        {index}: {module_name(model)} ram (.CLK, .EN, .WE, .SLEEP, .TSEL(1'b0), .A, .D, "
                     f".Q, .VREF({VREF_V}), .VDD({VDD_V}), .VSS({VSS_V}));")
    lines += ["    endcase", "endmodule", ""]
    return "\n".join(lines)


def functional_expected(inverse, word):
    value = FUNCTIONAL_BASE ^ word
    return value ^ march.MASK if inverse else value


def functional_wrong_bits(lines):
    """Wrong bits of every functional-leg read, by phase, pattern and word."""
    pattern = re.compile(r"functional phase=(\w+) inverse=([01]) word=(\d+) read=([0-9a-f]{4})")
    reads = {}
    for line in lines:
        if not line.startswith("functional"):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise ValueError(f"garbled functional line {line.strip()!r}")
        phase, inverse, word, value = match.groups()
        key = (phase, int(inverse), int(word))
        if key in reads:
            raise ValueError(f"functional read {key} printed twice")
        reads[key] = int(value, 16)
    wanted = {(phase, inverse, word) for phase in FUNCTIONAL_PHASES for inverse in (0, 1)
              for word in range(march.WORDS)}
    if set(reads) != wanted:
        missing = sorted(wanted - set(reads))
        raise ValueError(f"functional reads missing or unexpected, for example {missing[:3]}")
    wrong = {key: bin(value ^ functional_expected(key[1], key[2])).count("1") for key, value in reads.items()}
    return wrong


def model_lines(lines, kind, fields, count):
    """The named fields of the verdict or held line of every model, in model order."""
    pattern = re.compile(rf"{kind} model=(\d+)" + "".join(rf" {field}=(-?\d+)" for field in fields))
    found = {}
    for line in lines:
        if not line.startswith(kind + " "):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise ValueError(f"garbled {kind} line {line.strip()!r}")
        index, *values = (int(group) for group in match.groups())
        if index in found:
            raise ValueError(f"{kind} of model {index} printed twice")
        found[index] = dict(zip(fields, values))
    if sorted(found) != list(range(count)):
        raise ValueError(f"{kind} lines for models {sorted(found)}, expected 0 to {count - 1}")
    return [found[index] for index in range(count)]


def describe_read(index, reference):
    """Background, element and word of the read at a reference step."""
    per_background = len(reference) // len(march.BACKGROUNDS)
    background = march.BACKGROUNDS[index // per_background]
    offset = index % per_background
    for number, (direction, operations) in enumerate(march.ELEMENTS):
        length = march.WORDS * len(operations)
        if offset < length:
            names = " ".join(f"{kind[0]}{inverse}" for kind, inverse in operations)
            return (f"background 0x{background:04X}, element {number} ({direction} {names}), "
                    f"word {reference[index].address}")
        offset -= length
    raise ValueError(f"step {index} lies outside the sequence")


def check_log(lines, count):
    """Raise on any line the bench does not print, or on a bench that stopped early."""
    known = ("trace ", "functional ", "verdict ", "held ", "bench ", "- ")
    for line in lines:
        if line.strip() and not line.startswith(known) and line.strip() != "end of bench":
            raise ValueError(f"unexpected bench line {line.strip()!r}")
    if "end of bench" not in (line.strip() for line in lines):
        raise ValueError("the bench stopped before its end")
    header = [line for line in lines if line.startswith("bench ")]
    if len(header) != 1 or f"models={count} " not in header[0]:
        raise ValueError(f"bench header {header} does not name {count} models")


def count_failures(lines, models):
    """Failures of the self-test bench, by kind, with a line of detail for each."""
    check_log(lines, len(models))
    report = []

    # trace against the reference
    compare = march.compare_trace(march.parse_trace(lines), march.expected_trace())
    report.append(f"trace: {compare.compared} steps compared, {len(compare.differing)} differ, "
                  f"{compare.missing} missing, {compare.extra} extra")
    for index, expected, actual in compare.differing[:5]:
        report.append(f"  step {index}: expected {march.describe_step(expected)}, "
                      f"traced {march.describe_step(actual)}")

    # verdict on every model
    verdict_failures = 0
    reference = march.march_c_minus()
    finished = model_lines(lines, "verdict", ("done", "fail", "cycles", "fail_cycle"), len(models))
    held = model_lines(lines, "held", ("done", "fail", "busy"), len(models))
    for model, verdict, later in zip(models, finished, held):
        right = verdict["done"] == 1 and verdict["fail"] == int(model.fails)
        kept = (later["done"], later["fail"], later["busy"]) == (verdict["done"], verdict["fail"], 0)
        verdict_failures += int(not right) + int(not kept)
        finish = f"after {verdict['cycles']} cycles" if verdict["cycles"] >= 0 else "never done"
        report.append(f"verdict {model.name}: done={verdict['done']} fail={verdict['fail']} {finish}, "
                      f"expected fail={int(model.fails)}, "
                      f"{'right' if right else 'WRONG'}{'' if kept else ', not held until the next start'}")

        # the flag rises at the edge after the compare, two cycles after the read was traced
        read = verdict["fail_cycle"] - 2
        if verdict["fail"] and 0 <= read < len(reference) and reference[read].write == 0:
            report.append(f"  first miscompare at step {read}: {describe_read(read, reference)}")
        elif verdict["fail"]:
            report.append(f"  fail rose at cycle {verdict['fail_cycle']}, after no read of the reference")

    # functional leg
    wrong = functional_wrong_bits(lines)
    functional_failures = sum(wrong.values())
    report.append(f"functional leg: {len(wrong)} reads of {march.WIDTH} bits, {functional_failures} wrong bits")
    for key, bits in sorted(wrong.items()):
        if bits:
            report.append(f"  phase {key[0]}, inverse {key[1]}, word {key[2]}: {bits} wrong bits")

    counts = {"trace": compare.failures, "verdicts": verdict_failures, "functional": functional_failures}
    return counts, report


def unknown_outputs(lines):
    """Output bits that are X or Z at any sample of the reset test."""
    samples = {}
    for line in lines:
        if "$finish called" in line or line.strip() in ("", "end of bench"):
            continue
        items = line.split()
        if not line.startswith("sample=") or not all("=" in item for item in items):
            raise ValueError(f"unexpected reset test line {line.strip()!r}")
        fields = dict(item.split("=", 1) for item in items)
        name = fields.pop("sample")
        if name in samples:
            raise ValueError(f"reset sample {name} printed twice")
        if set(fields) != set(OUTPUT_WIDTHS):
            raise ValueError(f"sample {name} has outputs {sorted(fields)}")
        for output, value in fields.items():
            if len(value) != OUTPUT_WIDTHS[output] or not re.fullmatch(r"[01xXzZ]+", value):
                raise ValueError(f"sample {name}: {output}={value} is not {OUTPUT_WIDTHS[output]} bits")
        samples[name] = fields
    if sorted(samples) != sorted(RESET_SAMPLES):
        raise ValueError(f"reset samples {sorted(samples)}, expected {sorted(RESET_SAMPLES)}")
    unknown = set()
    for fields in samples.values():
        for output, value in fields.items():
            unknown |= {(output, position) for position, bit in enumerate(value) if bit in "xXzZ"}
    return len(unknown), samples


def self_test(folder):
    # copy and patch the models
    copies = [model_copy(model, folder) for model in MODELS]
    selector = folder / "bist_model_select.sv"
    selector.write_text(selector_text(MODELS))
    print(f"{len(copies)} model copies: {', '.join(model.name for model in MODELS)}")

    # lint the controller, then build every lane into one binary
    run_tool(["verilator", "--lint-only", "-Wall", CONTROLLER], folder, "lint.log")
    objects = folder / "obj_bist"
    if objects.exists():
        shutil.rmtree(objects)
    cycle_limit = 2 * len(march.expected_trace())
    run_tool(["verilator", "--binary", "--timing", "--sched-zero-delay", "--timescale", "1ns/1ps",
              "--build-jobs", BUILD_JOBS, "--top-module", "tb_bist",
              f"-GMODELS={len(MODELS)}", f"-GCYCLE_LIMIT={cycle_limit}", "-Mdir", objects,
              CONTROLLER, BENCH, *copies, selector], folder, "verilator_build.log")
    log = run_tool([objects / "Vtb_bist"], folder, "bist_run.log")
    return count_failures(log.splitlines(), MODELS)


def reset_test(folder):
    image = folder / "bist_reset.vvp"
    run_tool(["iverilog", "-g2012", "-o", image, RESET_BENCH, CONTROLLER], folder, "iverilog_build.log")
    log = run_tool(["vvp", "-n", image], folder, "bist_reset.log")
    if "end of bench" not in log:
        raise BenchError("the reset test stopped before its end")
    return unknown_outputs(log.splitlines())


def main():
    # find the tools and the run folder
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"bist bench not run: {', '.join(missing)} missing", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"working in {folder}")

    # March C- bench in Verilator, reset test in Icarus
    try:
        counts, report = self_test(folder)
        unknown, samples = reset_test(folder)
    except (BenchError, ValueError, OSError) as error:
        print(f"bist bench failed: {error}", file=sys.stderr)
        return 1

    # report
    print("\n".join(report))
    print(f"failures by kind: trace {counts['trace']}, verdicts {counts['verdicts']}, "
          f"functional bits {counts['functional']}")
    print(f"failures = {sum(counts.values())}")
    for name in RESET_SAMPLES:
        print(f"reset sample {name}: " + " ".join(f"{key}={value}" for key, value in samples[name].items()))
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
