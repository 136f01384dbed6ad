"""Crossing table: a rerun's rows replace the whole run's, and a missing table is reported."""

import os

from sonde import crossings

ABOUTS = {"clamp_startup": ["Start-up"], "clamp": ["Clamp"]}

HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
          "|---|---|---|---|---|---|---|---|"]


def write_table(folder, rows, when):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    table = spec / "table.md"
    table.write_text("\n".join(HEADER + [f"| {row} | at least 0.6 | {worst} | V | x | {worst} | {worst} | {status} |"
                                         for row, worst, status in rows]) + "\n")
    os.utime(table, (when, when))


def test_rerun_replaces_rows_of_the_whole_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    crossing = crossings.CROSSINGS[0]
    write_table(tmp_path / crossing.name, [("Start-up", "", "not measured"), ("Clamp", "0.70", "met")], 100)
    write_table(tmp_path / f"{crossing.name}.clamp_startup", [("Start-up", "0.79", "met")], 200)
    rows = {row["Row"]: row for row in crossings.crossing_rows(crossing, ABOUTS)}
    assert rows["Start-up"]["Worst"] == "0.79"
    assert rows["Start-up"]["Run"] == f"{crossing.name}.clamp_startup"
    assert rows["Clamp"]["Run"] == crossing.name


def test_later_rerun_wins(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    crossing = crossings.CROSSINGS[0]
    write_table(tmp_path / crossing.name, [("Start-up", "0.50", "missed")], 100)
    write_table(tmp_path / f"{crossing.name}.clamp_startup", [("Start-up", "0.79", "met")], 300)
    write_table(tmp_path / f"{crossing.name}.clamp.clamp_startup", [("Start-up", "0.61", "met")], 200)
    rows = crossings.crossing_rows(crossing, ABOUTS)
    assert [row["Worst"] for row in rows] == ["0.79"]


def test_no_table_is_reported_as_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    assert crossings.crossing_rows(crossings.CROSSINGS[0], ABOUTS) is None
    rows = [{"name": "clamp_startup", "about": "Start-up"}]
    text = crossings.report({}, rows)
    assert "not run or no table row" in text
    assert "stand in signoff/pending" in text


def test_rerun_without_table_leaves_its_rows_unmeasured(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    crossing = crossings.CROSSINGS[0]
    write_table(tmp_path / crossing.name, [("Start-up", "0.79", "met"), ("Clamp", "0.70", "met")], 100)
    (tmp_path / f"{crossing.name}.clamp_startup").mkdir()
    rows = {row["Row"]: row for row in crossings.crossing_rows(crossing, ABOUTS)}
    assert "Start-up" not in rows
    assert rows["Clamp"]["Worst"] == "0.70"
    text = crossings.report({crossing.name: list(rows.values())}, [{"name": "clamp_startup", "about": "Start-up"}])
    assert "clamp_startup at " + crossing.about in text
