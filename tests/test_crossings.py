# Crossing table tests

import os

import pytest

from empra import crossings

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at G = 0, 27 fC on the collecting grid | at least 6.4, at most 9.6 | 6.8901 | mV/fC | ff_passives_high | 6.8901 | 9.0123 | met on the schematic |
| Relative gain 0.62, error from nominal, mean and 3 sigma | at least -3, at most 3 |  | % |  |  |  | not measured |
| Peaking time | at least 1.6, at most 2.4 | 2.8012 | us | ff_passives_high | 1.5811 | 2.8012 | missed on the schematic (stretch) |
"""

VALUES = """\
row,where,value,unit,netlist
gain_g0,tt,7.8704,mV/fC,schematic
gain_g0,ss_passives_low,9.0123,mV/fC,schematic
gain_g0,ff_passives_high,6.8901,mV/fC,schematic
peaking_time,tt,2.1408,us,schematic
peaking_time,ss_passives_low,1.5811,us,schematic
peaking_time,ff_passives_high,2.8012,us,schematic
"""

DOCUMENT = f"""\
# Crossing runs

Prose above the table.

{crossings.BEGIN}
an old table
{crossings.END}

Prose below the table.
"""

COMMAND = "signoff run benches/crossings.toml --only spec --out build/crossings"


def run_folder(folder, table=TABLE, values=VALUES, verdict="SIGNOFF FAIL"):
    (folder / "run" / "spec").mkdir(parents=True)
    (folder / "run" / "spec" / "table.md").write_text(table)
    (folder / "run" / "spec" / "values.csv").write_text(values)
    os.utime(folder / "run" / "spec" / "values.csv", (1766368800, 1766368800))
    (folder / "run.log").write_text(f"spec: 2 of 3 rows measured\n{verdict}\n")
    (folder / "run.time").write_text("1230.0 4000.0 140.0\n")
    (folder / "crossings.md").write_text(DOCUMENT)


def rewrite(folder):
    return crossings.main([str(folder / "crossings.md"), "--run", str(folder / "run"), "--log", str(folder / "run.log"),
                           "--time", str(folder / "run.time"), "--command", COMMAND])


@pytest.fixture(autouse=True)
def fixed_tree(monkeypatch):
    monkeypatch.setattr(crossings, "tree", lambda: "commit abc1234")


def test_the_table_is_copied_into_the_document(tmp_path):
    print("three rows: one met, one not measured, one stretch row missed")
    run_folder(tmp_path)
    assert rewrite(tmp_path) == 0
    text = (tmp_path / "crossings.md").read_text()
    expected = [
        crossings.BEGIN,
        "",
        f"Run: `{COMMAND}` on commit abc1234, 2025-12-22, 20 min wall and 69 min of CPU. The run ended `SIGNOFF FAIL`.",
        "",
        "| Row | Specification | tt | ss_passives_low | ff_passives_high | Status |",
        "|---|---|---|---|---|---|",
        "| Gain at G = 0, 27 fC on the collecting grid (mV/fC) | at least 6.4, at most 9.6 | 7.87 | 9.012 | 6.89 | met on the schematic |",
        "| Relative gain 0.62, error from nominal, mean and 3 sigma (%) | at least -3, at most 3 |  |  |  | not measured |",
        "| Peaking time (us) | at least 1.6, at most 2.4 | 2.141 | 1.581 | 2.801 | missed on the schematic (stretch) |",
        "",
        crossings.END,
    ]
    assert text == "# Crossing runs\n\nProse above the table.\n\n" + "\n".join(expected) + "\n\nProse below the table.\n"


def test_rewriting_twice_gives_the_same_document(tmp_path):
    run_folder(tmp_path)
    assert rewrite(tmp_path) == 0
    first = (tmp_path / "crossings.md").read_text()
    assert rewrite(tmp_path) == 0
    assert (tmp_path / "crossings.md").read_text() == first


@pytest.mark.parametrize("spoil, says", [
    ("values that do not fit the table", "has no matching values"),
    ("a value that is no number", "is not a number"),
    ("no values file", "no such file"),
    ("a table cut short", "cells where the header has"),
    ("no verdict", "the last line is no verdict"),
    ("no markers", "needs one pair"),
])
def test_a_broken_run_leaves_the_document_alone(tmp_path, capsys, spoil, says):
    print(f"a run with {spoil}")
    run_folder(tmp_path)
    if spoil == "values that do not fit the table":
        (tmp_path / "run" / "spec" / "values.csv").write_text(VALUES.replace("6.8901", "6.9"))
    elif spoil == "a value that is no number":
        (tmp_path / "run" / "spec" / "values.csv").write_text(VALUES.replace("9.0123", "nine"))
    elif spoil == "no values file":
        (tmp_path / "run" / "spec" / "values.csv").unlink()
    elif spoil == "a table cut short":
        (tmp_path / "run" / "spec" / "table.md").write_text(TABLE.rsplit("|", 3)[0] + "\n")
    elif spoil == "no verdict":
        (tmp_path / "run.log").write_text("spec: 2 of 3 rows measured\nTraceback (most recent call last):\n")
    else:
        (tmp_path / "crossings.md").write_text("# Crossing runs\n")
    before = (tmp_path / "crossings.md").read_text()
    assert rewrite(tmp_path) == 1
    assert says in capsys.readouterr().err
    assert (tmp_path / "crossings.md").read_text() == before
