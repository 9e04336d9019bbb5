# Comparison of model and transistor events on synthetic traces

import numpy as np
import pytest

from empra import events, measure
from empra.spiceout import SpiceOutputError


def pulse(time, height, start=1.05e-6, tau=0.7e-6):
    after = np.clip(time - start, 0, None) / tau
    return height * after**2 * np.exp(2 - after) / 4


def write(folder, name, time, shape, trig=None):
    trig = np.zeros_like(time) if trig is None else trig
    lines = ["time v(shape) v(trig)"] + [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(time, shape, trig)]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def channel(folder, scale, residual, fired, wave=0.0):
    """Every case of the bench: peaks in proportion to the charge, times scale, on a quiet wave."""
    time = np.linspace(0, 12e-6, 2401)
    quiet = 0.45 + wave * np.sin(time / 3e-6)
    for name, _, charge_c, charge_nc, cpg, *_ in events.CASES:
        if name.startswith("quiet"):
            write(folder, name, time, quiet)
            continue
        height = 7.9e-3 * 1e15 * (charge_c or (27e-15 if cpg else 0)) * scale
        if name == "both_g1":
            height = 7.9e-3 * 27 * residual / 100 * scale
        trig = 1.8 * (time > 1e-6 + fired) if name == "g0_8fc" else None
        write(folder, name, time, quiet + pulse(time, height), trig)


def test_figures_of_a_model_one_percent_high(tmp_path):
    print("a model 1% high everywhere, with a residual of 0.10% against 0.08% and a trigger 15 ns late")
    transistors, model = tmp_path / "transistors", tmp_path / "model"
    transistors.mkdir(), model.mkdir()
    channel(transistors, 1.0, 0.08, 1.20e-6, wave=0.2e-3)
    channel(model, 1.01, 0.10, 1.215e-6)
    found = events.figures(transistors, model, 1.8)
    for label in ("2fc", "8fc", "27fc", "100fc"):
        assert found[f"peak_{label}_error_pct"] == pytest.approx(1.0, abs=0.02)
    # the CPG runs have no quiet twin, so the wave stays in them
    for code in ("111", "101", "110", "100"):
        assert found[f"cpg_{code}_error_pct"] == pytest.approx(1.0, abs=0.1)
    assert found["residual_transistors_pct"] == pytest.approx(0.08, rel=0.01)
    assert found["residual_model_pct"] == pytest.approx(0.10, rel=0.01)
    # 30% of 0.08% (0.024%) lies above the 0.02% floor, so it is the allowance
    assert found["residual_error_share"] == pytest.approx(0.02 / 0.024, rel=0.02)
    assert found["fire_error_ns"] == pytest.approx(15, abs=1)


def test_quiet_twin_takes_out_a_settling_wave(tmp_path):
    print("a 0.2 mV settling wave on a 15.8 mV pulse reads within 0.1% once its quiet twin is subtracted")
    transistors, model = tmp_path / "transistors", tmp_path / "model"
    transistors.mkdir(), model.mkdir()
    channel(transistors, 1.0, 0.08, 1.2e-6, wave=0.2e-3)
    channel(model, 1.0, 0.08, 1.2e-6)
    assert events.figures(transistors, model, 1.8)["peak_2fc_error_pct"] == pytest.approx(0, abs=0.1)


def test_residual_share_of_both_signs():
    print("an error of 30% of a large residual is exactly 1, and a sign is kept")
    assert events.residual_share(1.3, 1.0) == pytest.approx(1.0)
    assert events.residual_share(-0.013, 0.0) == pytest.approx(-0.65)
    assert events.residual_share(0.05, 0.1) == pytest.approx(-0.05 / 0.03)


def test_a_trigger_that_never_fires_fails(tmp_path):
    transistors, model = tmp_path / "transistors", tmp_path / "model"
    transistors.mkdir(), model.mkdir()
    channel(transistors, 1.0, 0.08, 1.2e-6)
    channel(model, 1.0, 0.08, 20e-6)
    with pytest.raises(measure.MeasureError):
        events.figures(transistors, model, 1.8)


def test_a_missing_run_fails(tmp_path):
    transistors, model = tmp_path / "transistors", tmp_path / "model"
    transistors.mkdir(), model.mkdir()
    channel(transistors, 1.0, 0.08, 1.2e-6)
    channel(model, 1.0, 0.08, 1.2e-6)
    (model / "cpg_101.txt").unlink()
    with pytest.raises(SpiceOutputError):
        events.figures(transistors, model, 1.8)


def test_a_garbled_run_fails(tmp_path):
    transistors, model = tmp_path / "transistors", tmp_path / "model"
    transistors.mkdir(), model.mkdir()
    channel(transistors, 1.0, 0.08, 1.2e-6)
    channel(model, 1.0, 0.08, 1.2e-6)
    text = (transistors / "g0_27fc.txt").read_text().splitlines()
    text[100] = text[100].replace("e-", "x-", 1)
    (transistors / "g0_27fc.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(SpiceOutputError):
        events.figures(transistors, model, 1.8)


def test_every_case_is_in_the_deck():
    print("the deck holds one transient and one trace for each case, at its code")
    text = events.deck("title", (), "fixture.spice", events.CASES)
    assert text.count("wrdata ") == len(events.CASES)
    assert "alterparam vth_start = $threshold" in text
    assert text.splitlines()[0] == "title"
