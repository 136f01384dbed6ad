"""Block benches at the crossings of the specification's ranges"""

import argparse
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sonde_ram.toml"
OUT = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings.rst"


@dataclass(frozen=True)
class Crossing:
    name: str
    about: str
    process: str
    vdd: float
    temp: float
    parasitics: str = "typ"


# The sign-off corners put slow MOS with cold, fast with hot and 1.32 V. These are the other
# combinations that the ranges allow, and the resistors and capacitors against their MOS corner.
CROSSINGS = [
    Crossing("ss_hot", "slow and hot", "ss", 1.08, 85, "wcs"),
    Crossing("ff_cold", "fast and cold", "ff", 1.32, -40, "bcs"),
    Crossing("ff_hot_low", "fast and hot at 1.08 V", "ff", 1.08, 85, "bcs"),
    Crossing("ss_cold_high", "slow at 1.32 V and -40 C", "ss", 1.32, -40, "wcs"),
    Crossing("sf_hot", "sf at 85 C", "sf", 1.08, 85),
    Crossing("fs_cold", "fs at -40 C", "fs", 1.08, -40),
    Crossing("ss_fast_passives", "slow MOS, fast resistors and capacitors", "ss", 1.08, -40, "bcs"),
    Crossing("ff_slow_passives", "fast MOS, slow resistors and capacitors", "ff", 1.32, 85, "wcs"),
]

# Each block's shortest bench and the rows that judge it
BLOCKS = [
    ("bitcell", "hold_snm", ["hold_snm"]),
    ("bitcell", "write_margin", ["write_margin"]),
    ("bitcell inverter", "latch_noise", ["snm_to_noise"]),
    ("sense amplifier", "sa_offset", ["sa_offset"]),
    ("power switch", "clamp", ["clamp_mismatch"]),
    ("power switch", "clamp_startup", ["clamp_startup"]),
    ("power switch", "clamp_entry", ["clamp_entry"]),
    ("replica read path", "replica", ["replica_fall", "replica_cap_match"]),
    ("whole macro", "access", ["read_access"]),
    ("read path, model", "model", ["model_read_margin", "model_read_margin_chain", "model_access"]),
]

# Conditions that a crossing sets, so a row's own values of them are dropped
CROSSING_CONDITIONS = {"vdd", "temp"}


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def table(lines, header, entries):
    lines += ["", header]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]


def rows_of(project, limits):
    return {row["name"]: row for row in limits.get("spec", []) + project.get("spec", [])}


def configuration(project, limits, benches, rows):
    """A configuration of the macro's cells and benches whose corners are the crossings."""
    lines = ["# Written by sonde/crossings.py for the crossing runs; not a sign-off configuration.",
             f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}"]
    table(lines, "[models]", limits["models"])
    for crossing in CROSSINGS:
        corner = {"name": crossing.name, "process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp}
        if crossing.parasitics != "typ":
            corner |= {"res": crossing.parasitics, "cap": crossing.parasitics, "hbt": crossing.parasitics}
        table(lines, "[[corner]]", corner)
    table(lines, "[library]", project["library"])
    for cell in project.get("cell", []):
        table(lines, "[[cell]]", cell)
    if "spice" in project:
        table(lines, "[spice]", project["spice"])
    for bench in project["bench"]:
        if bench["name"] in benches:
            table(lines, "[[bench]]", bench)
    names = [crossing.name for crossing in CROSSINGS]
    for row in rows:
        entry = {key: value for key, value in row.items() if key not in ("corners", "reason", "stretch")}
        entry["corners"] = names
        kept = {key: value for key, value in row.get("at", {}).items() if key not in CROSSING_CONDITIONS}
        entry.pop("at", None)
        if kept:
            entry["at"] = kept
        table(lines, "[[spec]]", entry)
    return "\n".join(lines) + "\n"


def folder_of(crossing, benches=None):
    """A whole crossing runs in its own folder, a rerun of some benches in one named after them."""
    return OUT / (crossing.name if benches is None else ".".join([crossing.name, *benches]))


def run(crossing, benches, jobs, rerun=False):
    folder = folder_of(crossing, benches if rerun else None)
    shutil.rmtree(folder, ignore_errors=True)  # a table left from an earlier run is never read as this one's
    if not rerun:
        for earlier in OUT.glob(f"{crossing.name}.*"):
            if earlier.is_dir():  # reruns of some benches are older than a whole run
                shutil.rmtree(earlier)
    command = ["signoff", "sim", str(OUT / "crossings.toml"), *benches, "--corner", crossing.name,
               "-j", str(jobs), "--out", str(folder)]
    print(f"crossings: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    folder.with_name(folder.name + ".log").write_text(done.stdout)


def read_table(path):
    """Rows of signoff's table.md as dictionaries."""
    if not path.is_file():
        return None
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        return []
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return [dict(zip(header, (cell.strip() for cell in line.strip("|").split("|")))) for line in lines[2:]]


def crossing_rows(crossing, abouts_of_bench):
    """The rows of a crossing's whole run, each replaced by the same row of any later rerun, with
    the folder of the run that gave it. A rerun drops the whole run's rows of its benches first, so
    a rerun that gave no table leaves them unmeasured rather than showing an older deck's figure."""
    rows = {}
    found = False
    whole = folder_of(crossing)

    def when(path):
        table = path / "spec" / "table.md"
        return (table if table.is_file() else path).stat().st_mtime

    folders = [whole] + sorted((path for path in OUT.glob(f"{crossing.name}.*") if path.is_dir()), key=when)
    for folder in folders:
        if folder != whole:
            for bench in folder.name.split(".")[1:]:
                for about in abouts_of_bench.get(bench, []):
                    rows.pop(about, None)
        table = read_table(folder / "spec" / "table.md")
        if table is None:
            continue
        found = True
        for entry in table:
            rows[entry.get("Row")] = entry | {"Run": folder.name}
    return list(rows.values()) if found else None


def report(results, rows):
    """doc/crossings.rst from the tables of every crossing."""
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest testbench was run once at the crossings of the specification's ranges",
        "that the sign-off corners leave out, with the rows that judge it at their own limits and with",
        "their mismatch samples where a row has them. A crossing sets the supply and temperature, so a",
        "row's own supply and temperature do not apply there. The tile and the array are extracted in",
        "these runs, and the verdict is the sign-off command's, which says \"on the schematic\" while any",
        "cell of a testbench is schematic. The table is written by ``make crossings``",
        "(``sonde/crossings.py``), which keeps the logs under build/crossings. The run column names the",
        "folder there: a crossing's name for its whole run, and the crossing followed by benches for a",
        "later rerun of those benches alone, whose rows replace the whole run's.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Crossing",
        "     - Row",
        "     - Figure",
        "     - Verdict",
        "     - Run",
    ]
    abouts = {row["name"]: row.get("about", row["name"]) for row in rows}
    unmeasured = []
    for block, bench, names in BLOCKS:
        for crossing in CROSSINGS:
            found = results.get(crossing.name)
            for name in names:
                entry = None
                if found:
                    entry = next((one for one in found if one.get("Row") == abouts.get(name)), None)
                if entry:
                    figure = f"{entry['Worst']} {entry['Unit']}".strip()
                    verdict, folder = entry["Status"], entry["Run"]
                else:
                    figure, verdict, folder = "none", "not run or no table row", crossing.name
                if not entry or verdict.startswith("not measured") or "missed" in verdict:
                    unmeasured.append(f"{name} at {crossing.about} (build/crossings/{folder}.log)")
                lines += [f"   * - {block}", f"     - {crossing.about} ({crossing.process}, {crossing.vdd:g} V, "
                          f"{crossing.temp:g} C, passives {crossing.parasitics})", f"     - {name}",
                          f"     - {figure}", f"     - {verdict}", f"     - {folder}"]
    if unmeasured:
        lines += ["", "These rows gave no figure or missed their limit, and stand in signoff/pending until they",
                  "are mended:", ""]
        lines += [f"- {text}" for text in unmeasured]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--parallel", type=int, default=1, help="crossings run at once")
    parser.add_argument("--report", action="store_true", help="write the table from the last runs only")
    parser.add_argument("--bench", nargs="+", help="rerun these benches alone at every crossing")
    args = parser.parse_args(argv)

    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    every_row = rows_of(project, limits)
    benches = [bench for _, bench, _ in BLOCKS]
    wanted = [name for _, _, names in BLOCKS for name in names]
    missing = [name for name in wanted if name not in every_row]
    if missing:
        print(f"crossings: no row named {', '.join(missing)}", file=sys.stderr)
        return 2
    unknown = [bench for bench in args.bench or [] if bench not in benches]
    if unknown:
        print(f"crossings: no crossing bench named {', '.join(unknown)}", file=sys.stderr)
        return 2
    rows = [every_row[name] for name in wanted]

    OUT.mkdir(parents=True, exist_ok=True)
    if not args.report:
        (OUT / "crossings.toml").write_text(configuration(project, limits, benches, rows))
        chosen = args.bench or benches
        with ThreadPoolExecutor(max_workers=max(1, args.parallel)) as pool:
            list(pool.map(lambda crossing: run(crossing, chosen, args.j, rerun=bool(args.bench)), CROSSINGS))
    abouts_of_bench = {bench: [every_row[name].get("about", name) for name in names] for _, bench, names in BLOCKS}
    results = {crossing.name: crossing_rows(crossing, abouts_of_bench) for crossing in CROSSINGS}
    REPORT.write_text(report(results, rows))
    print(f"crossings: wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
