"""Latch noise against hold margin."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from sonde import psd, snm

NGSPICE_TIMEOUT_S = 600

BENCHES = Path(__file__).resolve().parents[1] / "benches"
NOISE_DECK = BENCHES / "noise_latch.sp"
BUTTERFLY_DECK = BENCHES / "dc_hold_snm.sp"
NOISE_SPECTRUM = "latch_noise_psd.txt"


class SimulationError(RuntimeError):
    pass


def noise_ratio(hold_margin, rms_values):
    """Return the hold margin over the larger RMS noise."""
    values = [float(value) for value in rms_values]
    if not values:
        raise ValueError("no RMS noise given")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"RMS noise must be finite and positive, got {values}")
    if not (math.isfinite(hold_margin) and hold_margin >= 0):
        raise ValueError(f"hold margin must be finite and not negative, got {hold_margin}")
    return hold_margin / max(values)


def filled_deck(path, header, netlist, params=None):
    """The bench deck with the corner's header and the cells after its title line."""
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


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"running ngspice on {deck.name}", flush=True)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            timeout=NGSPICE_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log.name}")
    for line in result.stdout.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise SimulationError(f"{deck.name}: {line.strip()}")

        # ngspice only warns when an initial condition names a node that is not there, and the
        # latch it was meant to set then starts wherever the operating point leaves it
        if re.search(r"IC on non-existent node", line, re.IGNORECASE):
            raise SimulationError(f"{deck.name}: {line.strip()}")
    return result.stdout


def printed_value(log, name, deck):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"{deck}: {name} was not printed")
    try:
        return float(match.group(1))
    except ValueError:
        raise SimulationError(f"{deck}: {name} = {match.group(1)} is not a number") from None


def state_noise(folder, header, netlist, varray, state, level):
    name = f"latch_noise_input_{state}"
    spectrum = f"{name}_psd.txt"
    (folder / NOISE_SPECTRUM).unlink(missing_ok=True)
    log = run_ngspice(folder, name, filled_deck(NOISE_DECK, header, netlist, {"input_level": level}))
    if not (folder / NOISE_SPECTRUM).is_file():
        raise SimulationError(f"{name}: ngspice wrote no {NOISE_SPECTRUM}")
    (folder / NOISE_SPECTRUM).rename(folder / spectrum)
    if "Using SPARSE" not in log:
        raise SimulationError(f"{name}: the sparse solver was not used")

    # check the output sits at the opposite rail
    output_level = printed_value(log, "output_level", name)
    expected = varray if state == "vss" else 0.0
    if abs(output_level - expected) > 0.1 * varray:
        raise SimulationError(f"{name}: output at {output_level:.4g} V, not at the {expected:g} V rail")

    # integrate the spectrum
    frequency, density = psd.read_spectrum(folder / spectrum)
    rms = psd.rms_voltage(frequency, density)
    ngspice_total = printed_value(log, "onoise_total", name)
    print(f"input at {state.upper()}: output {output_level:.4f} V, RMS noise {rms * 1e3:.4f} mV "
          f"from 1 Hz to 100 GHz (ngspice onoise_total {ngspice_total:.4g})")
    return rms


def hold_margin(folder, header, netlist, varray):
    run_ngspice(folder, "latch_noise_butterfly", filled_deck(BUTTERFLY_DECK, header, netlist))
    forced_q, qb_of_q = snm.read_sweep(folder / snm.FORCED_Q_FILE, varray)
    forced_qb, q_of_qb = snm.read_sweep(folder / snm.FORCED_QB_FILE, varray)
    lobes = snm.butterfly(forced_q, qb_of_q, forced_qb, q_of_qb)
    print(f"hold SNM: lobe Q=0 {lobes.lobe_q0 * 1e3:.2f} mV, lobe Q=1 {lobes.lobe_q1 * 1e3:.2f} mV")
    return lobes.worst


def main():
    # read the environment
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        varray = float(os.environ["SIGNOFF_VARRAY"])
    except (KeyError, ValueError) as error:
        print(f"latch noise not measured: environment: {error}", file=sys.stderr)
        return 2
    for path in (header, netlist):
        if not path.is_file():
            print(f"latch noise not measured: {path} is missing", file=sys.stderr)
            return 2
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C, "
          f"VDDA {varray:g} V")

    # simulate both states and the butterfly
    try:
        rms_values = [
            state_noise(folder, header, netlist, varray, "vss", "0"),
            state_noise(folder, header, netlist, varray, "vdda", "{varray}"),
        ]
        margin = hold_margin(folder, header, netlist, varray)
        ratio = noise_ratio(margin, rms_values)
    except (SimulationError, OSError, ValueError) as error:
        print(f"latch noise not measured: {error}", file=sys.stderr)
        return 1

    # report
    print("The noise figure is an estimate from .noise (small-signal noise at each held state, "
          "open latch), not a transient or periodic noise simulation.")
    print(f"worst hold SNM {margin * 1e3:.2f} mV over larger RMS noise {max(rms_values) * 1e3:.4f} mV")
    print(f"snm_to_noise = {ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
