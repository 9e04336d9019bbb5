# Crossing runner tests

import subprocess
from pathlib import Path

import pytest

from empra import crossings

ROOT = Path(__file__).resolve().parent.parent

CONFIG = """\
name = "crossings"
kind = "models"
kit = "sky130"
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.7
temp = -20
[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.7
temp = 70
[[bench]]
name = "gain"
deck = "benches/gain.sp"
"""

LIMITS = """\
[[spec]]
name = "gain_g0"
figure = "gain.gain_mv_per_fc"
min = 6.4
max = 9.6
[[spec]]
name = "peaking_time"
figure = "gain.peaking_us"
min = 1.6
max = 2.4
stretch = true
"""


def test_figures_from_the_summary_line():
    text = "gain slow_cold: charge=2.7e-14, gain_mv_per_fc=7.0541, peaking_us=none\nNot a sign-off. Schematic of csa_pair; runs in x\n"
    assert crossings.figures(text, "gain", "slow_cold") == {"charge": 2.7e-14, "gain_mv_per_fc": 7.0541, "peaking_us": None}


@pytest.mark.parametrize("text", [
    "",
    "gain tt: gain_mv_per_fc=7.05\n",
    "gain slow_cold: the command of bench gain exited with 1: see the log\n",
    "gain slow_cold: \n",
])
def test_figures_refuse_a_missing_or_garbled_line(text):
    assert crossings.figures(text, "gain", "slow_cold") is None


@pytest.mark.parametrize("first, second", [(6.0, 6.4), (6.4, 6.0)])
def test_limits_take_the_tighter_row(tmp_path, first, second):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nfigure = "a.b"\nmin = {first}\n[[spec]]\nfigure = "a.b"\nmin = {second}\nmax = 9\n')
    assert crossings.limits(path) == {"a.b": (6.4, 9, False)}


def test_limits_of_the_project():
    rows = crossings.limits(ROOT / crossings.LIMITS)
    assert rows["gain.gain_mv_per_fc"] == (6.4, 9.6, False)
    assert rows["gain.peaking_us"] == (1.6, 2.4, True)
    assert rows["function.peak_mv"] == (172.8, 259.2, False)


@pytest.mark.parametrize("value, verdict", [(6.39, "MISSED"), (6.4, ""), (9.6, ""), (9.61, "MISSED")])
def test_judge_both_edges(value, verdict):
    assert crossings.judge(value, (6.4, 9.6, False)) == verdict
    assert crossings.judge(value, (6.4, 9.6, True)) == (verdict and "missed, stretch")


def test_a_failed_run_fails_the_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    said = {"slow_cold": ("gain slow_cold: gain_mv_per_fc=6.1, peaking_us=2.59\nNot a sign-off. Schematic of csa_pair; runs in x\n", 0),
            "fast_hot_low": ("gain fast_hot_low: the command of bench gain exited with 1\n", 1)}

    def fake(line, **_):
        text, code = said[line[line.index("--corner") + 1]]
        return subprocess.CompletedProcess(line, code, text, "")

    monkeypatch.setattr(crossings.subprocess, "run", fake)
    print("one crossing with a missed gain, the other a failed run")
    code = crossings.main(["--config", str(tmp_path / "crossings.toml"), "--limits", str(tmp_path / "limits.toml"), "--out", str(tmp_path / "out")])
    table = (tmp_path / "out" / "table.md").read_text()
    assert code == 1
    assert "| gain.gain_mv_per_fc | 6.4 to 9.6 | **6.1 (MISSED)** | **FAILED** |" in table
    assert "| gain.peaking_us | 1.6 to 2.4 (stretch) | **2.59 (missed, stretch)** | **FAILED** |" in table
    assert "Schematic of csa_pair" in table
    assert "FAILED gain at fast_hot_low" in capsys.readouterr().out


def test_a_clean_run_passes(tmp_path, monkeypatch):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)

    def fake(line, **_):
        corner = line[line.index("--corner") + 1]
        return subprocess.CompletedProcess(line, 0, f"gain {corner}: gain_mv_per_fc=8.0, peaking_us=2.0\n", "")

    monkeypatch.setattr(crossings.subprocess, "run", fake)
    code = crossings.main(["--config", str(tmp_path / "crossings.toml"), "--limits", str(tmp_path / "limits.toml"), "--out", str(tmp_path / "out")])
    assert code == 0
    assert "| gain.gain_mv_per_fc | 6.4 to 9.6 | 8 | 8 |" in (tmp_path / "out" / "table.md").read_text()


def test_the_caption_names_extracted_cells():
    results = {("gain", "tt"): {"netlist": "Schematic of diffamp, shaper"}}
    setup = {"library": {"cells": ["csa_pair", "diffamp", "shaper"]}, "cell": [{"name": "csa_pair", "layout": "x.gds"}]}
    assert crossings.netlists(results, setup) == "Schematic of diffamp, shaper. Extracted layout of csa_pair."
    assert crossings.netlists({("gain", "tt"): {"netlist": None}}, setup) == "The netlists are unknown, since no run finished."
