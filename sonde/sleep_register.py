"""Sleep register characterization."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LEAKAGE_DECK = BENCHES / "op_sleep_register.sp"
TIMING_DECK = BENCHES / "tran_sleep_register.sp"
WINDOW_DECK = BENCHES / "tran_sleep_register_window.sp"
CELL = ROOT / "cells" / "sonde_sleep_register.sp"

KIT = "ihp-sg13g2"
NGSPICE_TIMEOUT_S = 600
WORKERS = 2

# corner: MOS section, temperature in C, VDD in V
CORNERS = {
    "tt": ("mos_tt", 27, 1.2),
    "ss": ("mos_ss", -40, 1.08),
    "ff": ("mos_ff", 85, 1.32),
    "sf": ("mos_sf", -40, 1.08),
    "fs": ("mos_fs", 85, 1.08),
}
WINDOW_CORNERS = ("ss", "ff")
MISMATCH_CORNER = "ss"
MISMATCH_SEEDS = range(1, 31)

LEAKAGE_LIMIT_NA = 6.0
CLOCK_TO_Q_LIMIT_NS = 0.3
STATES = ("q0_c0", "q1_c0", "q0_c1", "q1_c1")
EXTRA_STATES = ("q0_c1_dx", "q1_c1_dx")

CLOCK_TO_Q = ("clkq1_rise_a", "clkq1_rise_b", "clkq1_fall_a", "clkq1_fall_b",
              "clkq2_rise_a", "clkq2_rise_b", "clkq2_fall_a")
CLOCK_TO_QN = ("clkqn1_rise", "clkqn1_fall")
KIT_CLOCK_TO_Q = ("kit_clkq1_rise_a", "kit_clkq1_rise_b", "kit_clkq1_fall_a", "kit_clkq1_fall_b",
                  "kit_clkq2_rise_a", "kit_clkq2_fall_a")

# window search bounds in seconds, from a passing to a failing trial
SETUP_BOUNDS = (-2e-9, 0.5e-9)
HOLD_BOUNDS = (2e-9, -1e-9)
RESOLUTION_S = 1e-12


class SimulationError(RuntimeError):
    pass


def spiceinit_text(kit_spiceinit, pdk_root):
    """The start-up file for hand runs: one thread and the kit's OSDI models, paths expanded."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for line in kit_spiceinit.splitlines():
        stripped = line.strip()
        if not stripped.lower().startswith("osdi"):
            continue
        path = stripped.split(None, 1)[1].strip().strip("'\"")
        path = path.replace("$PDK_ROOT", str(pdk_root)).replace("$PDK", KIT)
        lines.append(f"osdi {path}")
    if len(lines) == 3:
        raise SimulationError("the kit's start-up file loads no OSDI model")
    return "\n".join(lines) + "\n"


def header_text(models, corner, seed=None):
    section, temperature, vdd = CORNERS[corner]
    if seed is not None:
        section += "_mismatch"
    lines = [
        f"* {corner}, {temperature} C, {vdd} V" + (f", mismatch seed {seed}" if seed is not None else ""),
        f".lib {models}/cornerMOSlv.lib {section}",
        f".temp {temperature}",
        f".param vdd={vdd}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def deck_text(path, header, netlist, params=None):
    """The bench with the header and the cells after its title line, and params replaced."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{path} has no title line")
    body = lines[1:]
    for name, value in (params or {}).items():
        found = [index for index, line in enumerate(body) if line.split("=")[0].strip() == f".param {name}"]
        if len(found) != 1:
            raise SimulationError(f"{path} does not set .param {name} exactly once")
        body[found[0]] = f".param {name}={value}"
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def printed_figures(log):
    """Every 'name = value' line, with None for a failed measure."""
    figures = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", log, re.MULTILINE):
        name, text = match.group(1).lower(), match.group(2)
        try:
            figures[name] = float(text)
        except ValueError:
            figures[name] = None
    return figures


def run(folder, name, text, may_fail=()):
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path.name}")
    for line in result.stdout.splitlines():
        failed = re.match(r"\s*error: measure\s+(\w+)", line, re.IGNORECASE)
        if failed and failed.group(1).lower() in may_fail:
            continue
        if re.search(r"\berror\b|timestep too small", line, re.IGNORECASE):
            raise SimulationError(f"{name}: {line.strip()}")
    return printed_figures(result.stdout)


def required(figures, names, deck):
    values = {}
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise SimulationError(f"{deck}: {name} was not measured")
        values[name] = value
    return values


def bisect(passes, passing, failing, resolution=RESOLUTION_S):
    """Narrow [passing, failing] to resolution and return the last passing value and its figures."""
    good = passes(passing)
    if not good[0]:
        raise SimulationError(f"the trial fails at its passing bound {passing:g}")
    if passes(failing)[0]:
        raise SimulationError(f"the trial passes at its failing bound {failing:g}")
    while abs(failing - passing) > resolution:
        middle = (passing + failing) / 2
        trial = passes(middle)
        if trial[0]:
            passing, good = middle, trial
        else:
            failing = middle
    return passing, good[1]


class Bench:
    def __init__(self, folder, pdk_root):
        self.folder = folder
        self.models = pdk_root / KIT / "libs.tech" / "ngspice" / "models"
        self.stdcells = pdk_root / KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        folder.mkdir(parents=True, exist_ok=True)
        kit_spiceinit = (pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        (folder / ".spiceinit").write_text(spiceinit_text(kit_spiceinit, pdk_root))
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(f'.include "{CELL}"\n.include "{self.stdcells}"\n')

        # write the nominal headers before any worker reads them
        for corner in CORNERS:
            self.header(corner)

    def header(self, corner, seed=None):
        name = f"header_{corner}" + (f"_seed{seed}" if seed is not None else "")
        path = self.folder / f"{name}.spice"
        if not path.is_file():
            path.write_text(header_text(self.models, corner, seed))
        return path

    def leakage(self, corner, seed=None):
        suffix = f"_seed{seed}" if seed is not None else ""
        name = f"op_sleep_register_{corner}{suffix}"
        figures = run(self.folder, name, deck_text(LEAKAGE_DECK, self.header(corner, seed), self.netlist))
        _section, _temperature, vdd = CORNERS[corner]
        result = {}
        for cell in ("reg", "kit"):
            for state in STATES + (EXTRA_STATES if cell == "reg" else ()):
                key = f"{cell}_{state}"
                values = required(figures, (f"leak_{key}_na", f"q_{key}"), name)
                expected = vdd if state.startswith("q1") else 0.0
                if abs(values[f"q_{key}"] - expected) > 0.1 * vdd:
                    raise SimulationError(f"{name}: {key} holds Q at {values[f'q_{key}']:.3g} V, not {expected:g} V")
                result[key] = values[f"leak_{key}_na"]
        return result

    def timing(self, corner, seed=None):
        suffix = f"_seed{seed}" if seed is not None else ""
        name = f"tran_sleep_register_{corner}{suffix}"
        figures = run(self.folder, name, deck_text(TIMING_DECK, self.header(corner, seed), self.netlist))
        return required(figures, CLOCK_TO_Q + CLOCK_TO_QN + KIT_CLOCK_TO_Q + ("errors",), name)

    def window(self, corner, kind, start_level):
        header = self.header(corner)
        name = f"tran_sleep_register_{kind}_{corner}_start{start_level}"
        print(f"searching {kind} at {corner}, storing {1 - start_level}", flush=True)

        def passes(offset):
            params = {"start_level": start_level}
            params["tchange" if kind == "setup" else "treturn"] = f"{offset:.6g}"
            if kind == "hold":
                params["tchange"] = f"{SETUP_BOUNDS[0]:.6g}"
            figures = run(self.folder, name, deck_text(WINDOW_DECK, header, self.netlist, params),
                          may_fail=("t_q", "clkq", "pass"))
            if figures.get("pass") is not None:
                return figures["pass"] > 0.5, figures
            if figures.get("stored_end") is None:
                raise SimulationError(f"{name}: neither pass nor stored_end was measured")
            if figures["stored_end"] > 0.5:
                raise SimulationError(f"{name}: Q was stored but its edge was not measured")
            return False, figures

        bounds = SETUP_BOUNDS if kind == "setup" else HOLD_BOUNDS
        _offset, figures = bisect(passes, *bounds)
        return required(figures, (kind, "clkq", "clkq_ref"), name)[kind]


def table(rows, header):
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    lines = [" | ".join(str(cell).ljust(width) for cell, width in zip(header, widths))]
    lines.append("-+-".join("-" * width for width in widths))
    lines += [" | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sleep_register")
    parser.add_argument("--samples", type=int, default=len(MISMATCH_SEEDS))
    arguments = parser.parse_args(argv)

    # set up the run folder
    try:
        pdk_root = Path(os.environ["PDK_ROOT"])
        bench = Bench(arguments.out.resolve(), pdk_root)
    except (KeyError, OSError, SimulationError) as error:
        print(f"sleep register not characterized: {error}", file=sys.stderr)
        return 2
    seeds = list(MISMATCH_SEEDS)[: arguments.samples]

    # simulate every corner, the window searches and the mismatch samples
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            print("leakage and timing at " + ", ".join(CORNERS), flush=True)
            leakage = dict(zip(CORNERS, pool.map(bench.leakage, CORNERS)))
            timing = dict(zip(CORNERS, pool.map(bench.timing, CORNERS)))
            searches = [(corner, kind, level) for corner in WINDOW_CORNERS
                        for kind in ("setup", "hold") for level in (0, 1)]
            windows = dict(zip(searches, pool.map(lambda key: bench.window(*key), searches)))
            print(f"{len(seeds)} mismatch samples at {MISMATCH_CORNER}", flush=True)
            samples = list(pool.map(lambda seed: bench.timing(MISMATCH_CORNER, seed), seeds))
            print(f"{len(seeds)} mismatch samples of leakage at ff", flush=True)
            sample_leakage = list(pool.map(lambda seed: bench.leakage("ff", seed), seeds))
    except SimulationError as error:
        print(f"sleep register not characterized: {error}", file=sys.stderr)
        return 1
    failures = []

    # corner table
    rows = []
    for corner, (_section, temperature, vdd) in CORNERS.items():
        leaks = [leakage[corner][f"reg_{state}"] for state in STATES]
        kit_leaks = [leakage[corner][f"kit_{state}"] for state in STATES]
        clock_to_q = max(timing[corner][name] for name in CLOCK_TO_Q) * 1e9
        clock_to_q_min = min(timing[corner][name] for name in CLOCK_TO_Q) * 1e9
        clock_to_qn = max(timing[corner][name] for name in CLOCK_TO_QN) * 1e9
        kit_clock_to_q = max(timing[corner][name] for name in KIT_CLOCK_TO_Q) * 1e9
        rows.append([f"{corner} {temperature} C {vdd} V", " ".join(f"{value:.2f}" for value in leaks),
                     f"{clock_to_q_min:.3f} to {clock_to_q:.3f}", f"{clock_to_qn:.3f}",
                     int(timing[corner]["errors"]), f"{max(kit_leaks):.1f}", f"{kit_clock_to_q:.3f}"])
        if corner == "ff" and max(leaks) > LEAKAGE_LIMIT_NA:
            failures.append(f"leakage {max(leaks):.2f} nA at ff over {LEAKAGE_LIMIT_NA} nA")
        if clock_to_q > CLOCK_TO_Q_LIMIT_NS:
            failures.append(f"clock to Q {clock_to_q:.3f} ns at {corner} over {CLOCK_TO_Q_LIMIT_NS} ns")
        if timing[corner]["errors"] != 0:
            failures.append(f"{int(timing[corner]['errors'])} wrong values at {corner}")
    print()
    print(table(rows, ["corner", "leakage Q0C0 Q1C0 Q0C1 Q1C1 nA", "clock to Q ns", "clock to QN ns",
                       "errors", "kit leakage max nA", "kit clock to Q ns"]))
    print()
    extra = {corner: max(leakage[corner][f"reg_{state}"] for state in EXTRA_STATES) for corner in CORNERS}
    print("leakage with CLK high and D opposite to Q, nA: "
          + ", ".join(f"{corner} {value:.2f}" for corner, value in extra.items()))

    # setup and hold
    print()
    rows = []
    for corner in WINDOW_CORNERS:
        fastest = min(timing[corner][name] for name in CLOCK_TO_Q)
        hold = max(windows[(corner, "hold", level)] for level in (0, 1))
        rows.append([corner,
                     f"{windows[(corner, 'setup', 0)] * 1e12:.0f}", f"{windows[(corner, 'setup', 1)] * 1e12:.0f}",
                     f"{windows[(corner, 'hold', 0)] * 1e12:.0f}", f"{windows[(corner, 'hold', 1)] * 1e12:.0f}",
                     f"{fastest * 1e12:.0f}", f"{(fastest - hold) * 1e12:.0f}"])
        if max(windows[(corner, "setup", level)] for level in (0, 1)) > 2e-9:
            failures.append(f"setup over 2 ns at {corner}")
        if fastest - hold <= 0:
            failures.append(f"hold of the second register not met at {corner}")
    print(table(rows, ["corner", "setup Q rise ps", "setup Q fall ps", "hold Q rise ps", "hold Q fall ps",
                       "fastest clock to Q ps", "hold margin in the pair ps"]))

    # mismatch
    print()
    wrong = [seed for seed, sample in zip(seeds, samples) if sample["errors"] != 0]
    slowest = max(max(sample[name] for name in CLOCK_TO_Q) for sample in samples) * 1e9
    fastest = min(min(sample[name] for name in CLOCK_TO_Q) for sample in samples) * 1e9
    print(f"mismatch at {MISMATCH_CORNER}, seeds {seeds[0]} to {seeds[-1]}: "
          f"{len(seeds) - len(wrong)} of {len(seeds)} samples capture and hold every value, "
          f"clock to Q {fastest:.3f} to {slowest:.3f} ns")
    if wrong:
        failures.append(f"mismatch samples {wrong} stored a wrong value")
    if slowest > CLOCK_TO_Q_LIMIT_NS:
        failures.append(f"clock to Q {slowest:.3f} ns over mismatch")
    worst = [max(sample[f"reg_{state}"] for state in STATES) for sample in sample_leakage]
    mean = [sum(sample[f"reg_{state}"] for sample in sample_leakage) / len(seeds) for state in STATES]
    print("leakage at ff over mismatch, nA: mean " + " ".join(f"{value:.2f}" for value in mean)
          + f", largest {max(worst):.2f}")

    # verdict
    print()
    for failure in failures:
        print(f"not met: {failure}")
    print("sleep register: every requirement met" if not failures else "sleep register: requirements not met")
    return 0 if not failures else 1


if __name__ == "__main__":
    sys.exit(main())
