# sonde-ram datasheet plots
# Makes the datasheet's PNG plots from a sign-off run of signoff/sonde_ram.toml. It reads only the
# files of the run folder and writes only the plots. A missing or garbled file or value stops it
# with a non-zero exit that names the file.

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# The script runs from doc/, so the measurement package is found from the project root
sys.path.insert(0, str(ROOT))
from sonde import psd, snm  # noqa: E402

CONFIG = "signoff/sonde_ram.toml"
MACRO = "sonde_ram"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLOURS = {"tt": "#1f77b4", "ss": "#d62728", "ff": "#2ca02c", "sf": "#9467bd", "fs": "#ff7f0e"}
MARKERS = {"tt": "o", "ss": "s", "ff": "^", "sf": "v", "fs": "x"}

ACCESS_VDD_V = 1.08
ACCESS_TEMPS_C = (-40.0, 85.0)
ACCESS_LIMIT_NS = 5.0
RETENTION_VDDS_V = (1.08, 1.32)
RETENTION_LIMIT_V = 0.6
HOLD_VARRAY_V = 0.6
HOLD_CORNER = "tt"
HOLD_TEMP_C = 85
HOLD_SAMPLE = 1
NOISE_CORNER = "tt"
NOISE_TEMP_C = 85
OFFSET_BIN_MV = 2.0
FALL_NEEDED_MV = 195.0
FALL_TARGET_MV = 250.0

SIZE_IN = (6.0, 4.0)
DPI = 100

NOISE_STATES = (
    ("latch_noise_input_vss_psd.txt", "input at VSS, output high"),
    ("latch_noise_input_vdda_psd.txt", "input at VDDA, output low"),
)


class PlotError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    conditions: dict
    samples: int
    value: float
    unit: str
    line: int


def spec_folder(run):
    return Path(run) / MACRO / "spec"


def number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{line}: not a number: {text!r}") from None
    if not np.isfinite(value):
        raise PlotError(f"{path}:{line}: not a finite number: {text!r}")
    return value


def parse_where(path, line, text):
    """Corner, conditions and sample count of a values.csv place, such as
    'tt temp=-40 vdd=1.08' or 'ff, sigma of 30 samples'."""
    place, _, statistic = text.partition(",")
    words = place.split()
    if not words or words[0] not in CORNERS:
        raise PlotError(f"{path}:{line}: no corner in {text!r}")
    conditions = {}
    for word in words[1:]:
        name, equals, setting = word.partition("=")
        if not equals or not name:
            raise PlotError(f"{path}:{line}: {word!r} in {text!r} is not a condition")
        conditions[name] = number(path, line, setting)
    samples = 0
    if statistic.strip():
        found = re.fullmatch(r"\s*\S+ of (\d+) samples\s*", statistic)
        if not found:
            raise PlotError(f"{path}:{line}: statistic {statistic.strip()!r} names no sample count")
        samples = int(found.group(1))
    return words[0], conditions, samples


def read_values(path, rows):
    """Every line of values.csv checked, and the values of the named rows."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = []
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path}:1: not the header of a values table")
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise PlotError(f"{path}:{line}: expected 5 fields, found {len(fields)}")
        row, where, text, unit, _ = fields
        value = number(path, line, text)
        if row in rows:
            corner, conditions, samples = parse_where(path, line, where)
            values.append(Value(row, corner, conditions, samples, value, unit, line))
    return values


def pick(values, path, row, unit, corner, **conditions):
    found = [v for v in values if v.row == row and v.corner == corner and v.conditions == conditions]
    place = " ".join([corner] + [f"{name}={setting:g}" for name, setting in conditions.items()])
    if not found:
        raise PlotError(f"{path}: no {row} value at {place}")
    if len(found) > 1:
        raise PlotError(f"{path}: {len(found)} {row} values at {place}, lines "
                        + ", ".join(str(v.line) for v in found))
    if found[0].unit != unit:
        raise PlotError(f"{path}:{found[0].line}: {row} in {found[0].unit!r}, expected {unit!r}")
    return found[0]


def access_times(run):
    """Read access in ns by corner and temperature, 1.08 V."""
    path = spec_folder(run) / "values.csv"
    values = read_values(path, {"read_access"})
    return {corner: {temp: pick(values, path, "read_access", "ns", corner, temp=temp, vdd=ACCESS_VDD_V).value
                     for temp in ACCESS_TEMPS_C}
            for corner in CORNERS}


def retention_supplies(run):
    """VDDA in retention in V by corner and VDD."""
    path = spec_folder(run) / "values.csv"
    values = read_values(path, {"retention_supply"})
    return {corner: {vdd: pick(values, path, "retention_supply", "V", corner, vdd=vdd).value
                     for vdd in RETENTION_VDDS_V}
            for corner in CORNERS}


def printed(path, name):
    """The one value that a log prints as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = []
    for line, text in enumerate(path.read_text().splitlines(), start=1):
        match = re.match(rf"\s*{name}\s*=\s*(.*?)\s*$", text)
        if match:
            found.append(number(path, line, match.group(1)))
    if len(found) != 1:
        raise PlotError(f"{path}: {name} printed {len(found)} times, expected once")
    return found[0]


def offset_samples(run):
    """Offset sigma from values.csv and every sample's offset from its log, in mV, by corner."""
    folder = spec_folder(run)
    path = folder / "values.csv"
    values = read_values(path, {"sa_offset"})
    result = {}
    for corner in CORNERS:
        sigma = pick(values, path, "sa_offset", "mV", corner)
        if sigma.samples < 2:
            raise PlotError(f"{path}:{sigma.line}: sa_offset at {corner} names no sample count")
        samples = [printed(folder / "sa_offset" / f"{corner}_sample_{index}" / "command.log", "offset_mv")
                   for index in range(1, sigma.samples + 1)]
        result[corner] = (sigma.value, np.array(samples))
    return result


def sense_falls(run):
    """Fall of a 0-reading RBL at SAE in mV by corner: the replica bench, the whole macro at 1.08 V
    in the replica mode at each temperature, and the model in both modes."""
    folder = spec_folder(run)
    path = folder / "values.csv"
    values = read_values(path, {"replica_fall", "access_fall"})
    result = {}
    for corner in CORNERS:
        bench = pick(values, path, "replica_fall", "mV", corner).value
        macro = {temp: pick(values, path, "access_fall", "mV", corner, temp=temp, vdd=ACCESS_VDD_V).value
                 for temp in ACCESS_TEMPS_C}
        log = folder / "model" / corner / "command.log"
        model = {"replica": printed(log, "rbl_fall_mv"), "chain": printed(log, "rbl_fall_chain_mv")}
        result[corner] = (bench, macro, model)
    return result


def hold_folder(run, corner=HOLD_CORNER, sample=HOLD_SAMPLE):
    name = f"{corner}_temp_{HOLD_TEMP_C}_varray_{HOLD_VARRAY_V:g}_sample_{sample}"
    return spec_folder(run) / "hold_snm" / name


def largest_squares(forced_q, qb_of_q, forced_qb, q_of_qb):
    """Lower-left corner and side of the largest square in each lobe, Q=0 lobe first.

    The rotation is that of sonde.snm.butterfly, so the sides equal its lobes."""
    u_first, v_first = forced_q - qb_of_q, forced_q + qb_of_q
    u_second, v_second = (q_of_qb - forced_qb)[::-1], (q_of_qb + forced_qb)[::-1]
    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    u = np.union1d(u_first, u_second)
    u = u[(u >= low) & (u <= high)]
    upper = np.interp(u, u_first, v_first)
    lower = np.interp(u, u_second, v_second)
    gap = upper - lower

    squares = []
    for index in (int(np.argmax(gap)), int(np.argmin(gap))):
        base = min(upper[index], lower[index])
        side = abs(gap[index]) / 2
        squares.append(((base + u[index]) / 2, (base - u[index]) / 2, side))
    return squares


def hold_butterfly(run):
    folder = hold_folder(run)
    curves = {}
    for name in (snm.FORCED_Q_FILE, snm.FORCED_QB_FILE):
        path = folder / name
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        try:
            curves[name] = snm.read_sweep(path, HOLD_VARRAY_V)
        except ValueError as error:
            raise PlotError(str(error)) from None
    forced_q, qb_of_q = curves[snm.FORCED_Q_FILE]
    forced_qb, q_of_qb = curves[snm.FORCED_QB_FILE]
    try:
        lobes = snm.butterfly(forced_q, qb_of_q, forced_qb, q_of_qb)
    except ValueError as error:
        raise PlotError(f"{folder}: {error}") from None
    squares = largest_squares(forced_q, qb_of_q, forced_qb, q_of_qb)
    return folder, (forced_q, qb_of_q, forced_qb, q_of_qb), lobes, squares


def noise_spectra(run):
    folder = spec_folder(run) / "latch_noise" / f"{NOISE_CORNER}_temp_{NOISE_TEMP_C}_varray_{HOLD_VARRAY_V:g}"
    spectra = []
    for name, state in NOISE_STATES:
        path = folder / name
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        try:
            frequency, density = psd.read_spectrum(path)
            rms = psd.rms_voltage(frequency, density)
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
        spectra.append((state, frequency, density, rms))
    return folder, spectra


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8})
    return plt


def save(plt, figure, target, source):
    figure.text(0.01, 0.01, f"Sign-off run of {CONFIG}: {source}", fontsize=7, color="#444444")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target, dpi=DPI, metadata={"Software": "doc/plots.py",
                                              "Description": f"Generated by doc/plots.py from {source}"})
    plt.close(figure)
    print(f"wrote {target} ({Path(target).stat().st_size // 1024} kB)")


def draw_access(plt, times, target):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        axes.plot(ACCESS_TEMPS_C, [times[corner][temp] for temp in ACCESS_TEMPS_C], "-",
                  marker=MARKERS[corner],
                  color=COLOURS[corner], label=corner)
    axes.axhline(ACCESS_LIMIT_NS, color="black", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Read access, CLK to last Q (ns)")
    axes.set_title(f"Read access at {ACCESS_VDD_V:g} V")
    axes.set_ylim(1.5, ACCESS_LIMIT_NS + 0.5)
    axes.set_xticks(ACCESS_TEMPS_C)
    axes.grid(alpha=0.3)
    axes.legend(ncol=3, loc="lower right")
    save(plt, figure, target, "access bench, spec/values.csv")


def draw_retention(plt, supplies, target):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        axes.plot(RETENTION_VDDS_V, [supplies[corner][vdd] for vdd in RETENTION_VDDS_V], "-",
                  marker=MARKERS[corner],
                  color=COLOURS[corner], label=corner)
    axes.axhline(RETENTION_LIMIT_V, color="black", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("VDDA in retention (V)")
    axes.set_title("Clamped array supply in sleep")
    axes.set_ylim(0.5, 1.05)
    axes.set_xticks(RETENTION_VDDS_V)
    axes.grid(alpha=0.3)
    axes.legend(ncol=3, loc="upper left")
    save(plt, figure, target, "retention bench, spec/values.csv")


def draw_butterfly(plt, butterfly, target):
    from matplotlib.patches import Rectangle

    folder, (forced_q, qb_of_q, forced_qb, q_of_qb), lobes, squares = butterfly
    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.plot(forced_q, qb_of_q, color=COLOURS["tt"], label="QB against forced Q")
    axes.plot(q_of_qb, forced_qb, color=COLOURS["ss"], label="Q against forced QB")
    for (x, y, side), lobe, name in zip(squares, (lobes.lobe_q0, lobes.lobe_q1), ("Q=0", "Q=1")):
        axes.add_patch(Rectangle((x, y), side, side, fill=False, color="black", linewidth=1))
        axes.annotate(f"{name}: {lobe * 1e3:.0f} mV", (x + side / 2, y + side / 2), ha="center", va="center")
    axes.set_xlim(0, HOLD_VARRAY_V)
    axes.set_ylim(0, HOLD_VARRAY_V)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Hold butterfly of the extracted tile, VDDA {HOLD_VARRAY_V:g} V, "
                   f"{HOLD_CORNER}, {HOLD_TEMP_C} C, sample {HOLD_SAMPLE}")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right")
    save(plt, figure, target, f"hold_snm bench, {folder.name}")


def draw_noise(plt, noise, target):
    folder, spectra = noise
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for (state, frequency, density, rms), colour in zip(spectra, (COLOURS["tt"], COLOURS["ss"])):
        axes.loglog(frequency, density, color=colour, label=f"{state}, {rms * 1e3:.2f} mV rms")
    axes.set_xlim(psd.BAND_LOW_HZ, psd.BAND_HIGH_HZ)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise PSD (V$^2$/Hz)")
    axes.set_title(f"Open latch noise (.noise estimate), VDDA {HOLD_VARRAY_V:g} V, "
                   f"{NOISE_CORNER}, {NOISE_TEMP_C} C")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower left")
    save(plt, figure, target, f"latch_noise bench, {folder.name}")


def draw_offset(plt, offsets, target):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    largest = max(float(np.max(np.abs(samples))) for _, samples in offsets.values())
    edge = OFFSET_BIN_MV * np.ceil(largest / OFFSET_BIN_MV + 0.5)
    bins = np.arange(-edge, edge + OFFSET_BIN_MV / 2, OFFSET_BIN_MV)
    axes.hist([offsets[corner][1] for corner in CORNERS], bins=bins, stacked=True,
              color=[COLOURS[corner] for corner in CORNERS],
              label=[f"{corner}, sigma {offsets[corner][0]:.2f} mV" for corner in CORNERS])
    count = len(offsets[CORNERS[0]][1])
    axes.set_xlabel("Input offset, RBL minus REF (mV)")
    axes.set_ylabel("Samples (stacked)")
    axes.set_title(f"Sense amplifier offset, {count} mismatch samples a corner")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    save(plt, figure, target, "sa_offset bench, spec/sa_offset/*_sample_*/command.log")


def draw_falls(plt, falls, target):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    places = np.arange(len(CORNERS))
    axes.plot(places - 0.15, [falls[corner][0] for corner in CORNERS], "o", color="#1f77b4",
              label="replica bench, replica mode")
    for offset, temp, marker in ((-0.05, ACCESS_TEMPS_C[0], "^"), (0.05, ACCESS_TEMPS_C[1], "v")):
        axes.plot(places + offset, [falls[corner][1][temp] for corner in CORNERS], marker, color="#2ca02c",
                  label=f"whole macro, replica mode, {temp:g} C")
    axes.plot(places + 0.15, [falls[corner][2]["replica"] for corner in CORNERS], "x", color="#1f77b4",
              label="model, replica mode")
    axes.plot(places + 0.15, [falls[corner][2]["chain"] for corner in CORNERS], "s", color="#d62728",
              markerfacecolor="none", label="model, delay-chain mode")
    axes.axhline(FALL_NEEDED_MV, color="black", linestyle="--", linewidth=1, label="needed")
    axes.axhline(FALL_TARGET_MV, color="black", linestyle=":", linewidth=1, label="design target")
    axes.set_xticks(places)
    axes.set_xticklabels(CORNERS)
    axes.set_xlabel("Corner (at its own supply and temperature, whole macro at 1.08 V)")
    axes.set_ylabel("Fall of a 0-reading RBL at SAE (mV)")
    axes.set_title("Read bitline swing when the sense amplifiers fire")
    largest = max(max(bench, *macro.values(), *model.values()) for bench, macro, model in falls.values())
    axes.set_ylim(0, max(600.0, 1.1 * largest))
    axes.grid(alpha=0.3)
    axes.legend(ncol=3, loc="lower center", fontsize=7, framealpha=1.0)
    save(plt, figure, target, "replica, access and model benches")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff"),
                        help="sign-off run folder that holds sonde_ram/ (default build/signoff)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files (default doc)")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)

    # read every input before drawing, so a bad run leaves the plots as they were
    try:
        print(f"plots: reading {spec_folder(run)}")
        times = access_times(run)
        supplies = retention_supplies(run)
        offsets = offset_samples(run)
        butterfly = hold_butterfly(run)
        noise = noise_spectra(run)
        falls = sense_falls(run)
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # draw
    plt = pyplot()
    draw_access(plt, times, out / "access_temperature.png")
    draw_retention(plt, supplies, out / "retention_supply.png")
    draw_butterfly(plt, butterfly, out / "hold_butterfly.png")
    draw_noise(plt, noise, out / "latch_noise.png")
    draw_offset(plt, offsets, out / "sa_offset.png")
    draw_falls(plt, falls, out / "sense_fall.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
