# Bench figure tests on synthetic traces

import math

import numpy as np
import pytest

from empra import post
from empra.measure import ELECTRON

TIME = np.concatenate([np.linspace(0, 1e-6, 51), np.linspace(1.005e-6, 12e-6, 2200)])
START = post.EVENT + post.CHARGE_WIDTH / 2


def cr_rc2(height, start=START, base=0.45, time=TIME):
    since = np.clip(time - start, 0, None) / 1e-6
    return base + height * since ** 2 * np.exp(-since) / (4 * math.exp(-2))


def write(folder, name, columns, time=TIME):
    names = ["time", *columns]
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(time, *columns.values())]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def figures(capsys, bench, folder, expect_code=0):
    assert post.main([bench, "--dir", str(folder)]) == expect_code
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = value
    return values


def test_gain_and_peaking_time(tmp_path, capsys):
    print("27 fC giving 221.4 mV, peaking 2 us after the charge")
    (tmp_path / "run.log").write_text("charge = 2.7e-14\n")
    write(tmp_path, "gain", {"v(shape)": cr_rc2(0.2214)})
    values = figures(capsys, "gain", tmp_path)
    assert float(values["gain_mv_per_fc"]) == pytest.approx(8.2, rel=1e-3)
    assert float(values["peaking_us"]) == pytest.approx(2.0, abs=0.01)


def test_function_needs_the_trigger(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    trig = np.where((TIME > 2.5e-6) & (TIME < 4e-6), 1.8, 0.0)
    write(tmp_path, "function", {"v(shape)": cr_rc2(0.215), "v(trig)": trig})
    assert float(figures(capsys, "function", tmp_path)["peak_mv"]) == pytest.approx(215, rel=1e-3)
    print("the same pulse with a trigger that never fires")
    write(tmp_path, "function", {"v(shape)": cr_rc2(0.215), "v(trig)": np.zeros_like(TIME)})
    assert figures(capsys, "function", tmp_path)["peak_mv"] == "failed"


# a settling wave from the start of each transient, the same in a pulse run and its quiet twin
WAVE = -1.1e-4 * (TIME / 1e-6) ** 2 * np.exp(-TIME / 1e-6) / (4 * math.exp(-2))


def step(height, time=TIME):
    return height * np.clip((time - post.EVENT) / 20e-9, 0, 1)


def pulse_pair(folder, setting, nominal, split):
    """Both test-pulse runs of a setting, built from a known split of its relative-gain error."""
    cap, res, loop_c, loop_nc, cross_c, cross_nc = (split[key] for key in ("cap", "res", "loop_c", "loop_nc", "cross_c", "cross_nc"))
    gain_c = 1.2
    gain_nc = nominal * (1 + res) * gain_c
    core_c, core_nc = 0.054, 0.054 * (1 + cap)
    for chain, own, other, share, loop in (("c", core_c, core_nc, cross_c, loop_c), ("nc", core_nc, core_c, cross_nc, loop_nc)):
        vo_c, vo_nc = (own, share * own) if chain == "c" else (share * own, own)
        ideal = gain_c * vo_c - gain_nc * vo_nc
        diff = ideal * (1 - loop)
        error = 0.5 * (ideal - diff)
        write(folder, f"{setting}_{chain}", {
            "v(shape)": cr_rc2(diff * 4) + WAVE,
            "v(xchannel.xcsa.vo_c)": 0.5466 + step(vo_c),
            "v(xchannel.xcsa.vo_nc)": 0.5465 + step(vo_nc),
            "v(xchannel.diff)": 0.9097 + step(diff),
            "v(xchannel.xdiff.inp)": 0.9085 + step(vo_c / 2),
            "v(xchannel.xdiff.inn)": 0.9087 + step(vo_c / 2 - error),
        })
    ratio = nominal * (1 + res)
    return {
        "cap": cap * 100,
        "res": res * 100,
        "loop": (loop_c / (1 - loop_c) - loop_nc / (1 - loop_nc)) * 100,
        "xtalk": (ratio * cross_c - cross_nc / ratio) * 100,
    }


def replace_shape(folder, name, shape):
    table = (folder / f"{name}.txt").read_text().splitlines()
    rows = [line.split() for line in table[1:]]
    text = [table[0]] + [" ".join([row[0], f"{value: .8e}", *row[2:]]) for row, value in zip(rows, shape + WAVE)]
    (folder / f"{name}.txt").write_text("\n".join(text) + "\n")


SPLITS = {
    "g062": {"cap": 0.005, "res": -0.008, "loop_c": 0.0006, "loop_nc": 0.0013, "cross_c": 0.002, "cross_nc": 0.0005},
    "g051": {"cap": -0.003, "res": 0.004, "loop_c": 0.0009, "loop_nc": 0.0002, "cross_c": -0.001, "cross_nc": 0.003},
}


def matching_folder(folder, residual=0.0):
    single = cr_rc2(0.215)
    since = np.clip(TIME - START, 0, None) / 1e-6
    write(folder, "single", {"v(shape)": single + WAVE})
    write(folder, "both", {"v(shape)": 0.45 + residual * np.sin(since) * np.exp(-since / 3) + WAVE})
    for twin in ("g1", "g062_c", "g062_nc", "g051_c", "g051_nc"):
        write(folder, f"quiet_{twin}", {"v(shape)": 0.45 + WAVE})
    return {setting: pulse_pair(folder, setting, post.NOMINAL_G[setting], split) for setting, split in SPLITS.items()}


@pytest.mark.parametrize("residual", [0.004, -0.004])
def test_matching(tmp_path, capsys, residual):
    print(f"a residual of {residual * 1e3:+.0f} mV on a 215 mV pulse")
    matching_folder(tmp_path, residual)
    values = figures(capsys, "matching", tmp_path)
    since = np.clip(TIME - START, 0, None) / 1e-6
    extreme = residual * np.max(np.abs(np.sin(since) * np.exp(-since / 3)))
    assert float(values["residual_pct"]) == pytest.approx(extreme / 0.215 * 100, rel=1e-3)


def test_matching_splits_the_gain_error(tmp_path, capsys):
    print("known capacitor, resistor, loop-gain and crosstalk terms at each G setting")
    expected = matching_folder(tmp_path)
    values = figures(capsys, "matching", tmp_path)
    for setting, terms in expected.items():
        for term, value in terms.items():
            print(f"{setting} {term}: {values[f'{setting}_{term}_pct']} against {value:.5f}")
            assert float(values[f"{setting}_{term}_pct"]) == pytest.approx(value, abs=2e-4)
        total = sum(terms.values())
        assert float(values[f"{setting}_sum_pct"]) == pytest.approx(total, abs=5e-4)
        print(f"{setting} error {values[f'{setting}_error_pct']} against the first-order sum {total:.4f}")
        assert float(values[f"{setting}_error_pct"]) == pytest.approx(total, abs=0.02)


def test_matching_error_from_the_shaped_pulses(tmp_path, capsys):
    print("G 1% high and 2% low in the shaped pulses alone")
    matching_folder(tmp_path)
    for setting, ratio in (("g062", 0.62 * 1.01), ("g051", 0.51 * 0.98)):
        for chain, height in (("c", 0.2), ("nc", -0.2 * ratio)):
            replace_shape(tmp_path, f"{setting}_{chain}", cr_rc2(height))
    values = figures(capsys, "matching", tmp_path)
    assert float(values["g062_error_pct"]) == pytest.approx(1.0, abs=0.01)
    assert float(values["g051_error_pct"]) == pytest.approx(-2.0, abs=0.01)


def test_matching_refuses_a_pulse_of_the_wrong_sign(tmp_path, capsys):
    matching_folder(tmp_path)
    for setting in ("g062", "g051"):
        replace_shape(tmp_path, f"{setting}_nc", cr_rc2(0.1))
    values = figures(capsys, "matching", tmp_path)
    for setting in ("g062", "g051"):
        assert values[f"{setting}_error_pct"] == "failed"
        assert values[f"{setting}_sum_pct"] == "failed"


def test_matching_split_fails_on_a_falling_core_step(tmp_path, capsys):
    print("the nc core stepping down in its own run, as with the chains' vectors swapped in one file")
    matching_folder(tmp_path)
    split = dict(SPLITS["g062"], cap=-2.0)
    pulse_pair(tmp_path, "g062", 0.62, split)
    values = figures(capsys, "matching", tmp_path)
    assert all(values[f"g062_{term}_pct"] == "failed" for term in ("cap", "res", "loop", "xtalk", "sum"))
    assert values["g051_sum_pct"] != "failed"


def test_matching_takes_out_the_settling_wave(tmp_path, capsys):
    print("pulse runs carrying a 0.11 mV settling wave, and quiet twins without it")
    matching_folder(tmp_path)
    for twin in ("g1", "g062_c", "g062_nc", "g051_c", "g051_nc"):
        write(tmp_path, f"quiet_{twin}", {"v(shape)": np.full_like(TIME, 0.45)})
    values = figures(capsys, "matching", tmp_path)
    print(f"g062 error {values['g062_error_pct']} with the wave left in")
    assert abs(float(values["g062_error_pct"]) - float(values["g062_sum_pct"])) > 0.03


@pytest.mark.parametrize("name", ["g051_nc.txt", "quiet_g051_nc.txt"])
@pytest.mark.parametrize("spoil", ["missing file", "missing vector", "garbled row"])
def test_matching_fails_on_a_broken_trace(tmp_path, capsys, spoil, name):
    print(f"{name} with a {spoil}")
    matching_folder(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    if spoil == "missing file":
        path.unlink()
    elif spoil == "missing vector":
        path.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    else:
        path.write_text("\n".join(lines[:300] + [lines[300].replace("e-0", "e-O", 1)] + lines[301:]) + "\n")
    assert post.main(["matching", "--dir", str(tmp_path)]) == 1
    assert name in capsys.readouterr().err


def fine_folder(folder, ratios, collecting=0.2):
    for code, ratio in zip(post.FINE_CODES, ratios):
        for chain, height in (("c", collecting), ("nc", -collecting * ratio)):
            write(folder, f"f{code}_{chain}", {"v(shape)": cr_rc2(height) + WAVE})
            write(folder, f"quiet_f{code}_{chain}", {"v(shape)": 0.45 + WAVE})


def test_fine_reads_g_at_each_code(tmp_path, capsys):
    print("G of 1 - 0.0201 gf, 0.5% high at gf = 5 and 1% low at gf = 15")
    nominal = [1 - post.FINE_STEP * code for code in post.FINE_CODES]
    ratios = [g * scale for g, scale in zip(nominal, (1, 1, 1.005, 1, 0.99))]
    fine_folder(tmp_path, ratios)
    values = figures(capsys, "fine", tmp_path)
    assert post.FINE_STEP == pytest.approx(0.0200957, rel=1e-5)
    for code, ratio in zip(post.FINE_CODES, ratios):
        assert float(values[f"g_f{code}"]) == pytest.approx(ratio, rel=1e-4)
        assert float(values[f"collecting_f{code}_mv"]) == pytest.approx(200, rel=1e-4)
    assert float(values["g_f5_error_pct"]) == pytest.approx(0.5, abs=0.01)
    assert float(values["g_f15_error_pct"]) == pytest.approx(-1.0, abs=0.01)
    assert float(values["g_f10_error_pct"]) == pytest.approx(0.0, abs=0.01)


def test_fine_refuses_a_pulse_of_the_wrong_sign(tmp_path, capsys):
    fine_folder(tmp_path, [1, 0.98, 0.9, 0.8, 0.7])
    write(tmp_path, "f10_nc", {"v(shape)": cr_rc2(0.16) + WAVE})
    values = figures(capsys, "fine", tmp_path)
    assert values["g_f10"] == "failed" and values["g_f10_error_pct"] == "failed"
    assert float(values["g_f15"]) == pytest.approx(0.7, rel=1e-4)


@pytest.mark.parametrize("name", ["f5_nc.txt", "quiet_f15_c.txt"])
def test_fine_fails_on_a_missing_or_garbled_trace(tmp_path, capsys, name):
    for spoil in ("missing file", "garbled row"):
        print(f"{name} with a {spoil}")
        fine_folder(tmp_path, [1, 0.98, 0.9, 0.8, 0.7])
        path = tmp_path / name
        lines = path.read_text().splitlines()
        if spoil == "missing file":
            path.unlink()
        else:
            path.write_text("\n".join(lines[:300] + [lines[300].replace("e-0", "e-O", 1)] + lines[301:]) + "\n")
        assert post.main(["fine", "--dir", str(tmp_path)]) == 1
        assert name in capsys.readouterr().err


def test_noise(tmp_path, capsys):
    print("a flat 2 uV/rtHz to 1 MHz on 8.2 mV/fC")
    (tmp_path / "run.log").write_text("charge = 2.7e-14\n")
    frequency = np.logspace(1, 6, 101)
    for setting, density in (("g0", 2e-6), ("g1", 3e-6)):
        write(tmp_path, f"pulse_{setting}", {"v(shape)": cr_rc2(0.2214)})
        write(tmp_path, f"noise_{setting}", {"onoise_spectrum": np.full_like(frequency, density)}, time=frequency)
        text = (tmp_path / f"noise_{setting}.txt").read_text().replace("time ", "frequency ", 1)
        (tmp_path / f"noise_{setting}.txt").write_text(text)
    values = figures(capsys, "noise", tmp_path)
    per_electron = 0.2214 / (2.7e-14 / ELECTRON)
    assert float(values["enc_g0_e"]) == pytest.approx(2e-6 * math.sqrt(1e6 - 10) / per_electron, rel=1e-3)
    assert float(values["enc_g1_e"]) == pytest.approx(3e-6 * math.sqrt(1e6 - 10) / per_electron, rel=1e-3)


def test_linearity(tmp_path, capsys):
    print("seven charges with 1% of compression at 100 fC")
    charges = [5e-15, 10e-15, 20e-15, 40e-15, 60e-15, 80e-15, 100e-15]
    (tmp_path / "run.log").write_text("".join(f"charge{index} = {charge}\n" for index, charge in enumerate(charges)))
    heights = [8.2e12 * charge * (1 - 0.01 * (charge / 100e-15) ** 2) for charge in charges]
    for index, height in enumerate(heights):
        write(tmp_path, f"linearity{index}", {"v(shape)": cr_rc2(height)})
    slope, offset = np.polyfit(charges, heights, 1)
    expected = np.max(np.abs(np.array(heights) - (slope * np.array(charges) + offset))) / (slope * 100e-15 + offset) * 100
    assert float(figures(capsys, "linearity", tmp_path)["inl_pct_fs"]) == pytest.approx(expected, rel=1e-3)


def trigger_folder(folder, trip_offset, fires8=True, fires2=False):
    (folder / "run.log").write_text("baseline = 4.5e-01 from= 1e-06 to= 3e-06\nthreshold = 0.485\n")
    ramp_time = np.linspace(0, 100e-6, 1001)
    vth = 0.47 - 0.04 * ramp_time / 100e-6
    trig = np.where(vth < 0.45 - trip_offset, 1.8, 0.0)
    write(folder, "ramp", {"v(vth)": vth, "v(trig)": trig}, time=ramp_time)
    for charge, fires in ((8, fires8), (2, fires2)):
        trig = np.where((TIME > 2.5e-6) & (TIME < 4e-6) & fires, 1.8, 0.0)
        write(folder, f"event{charge}", {"v(shape)": cr_rc2(charge * 8.2e-3), "v(trig)": trig})


@pytest.mark.parametrize("offset", [0.003, -0.003])
def test_trigger_margins(tmp_path, capsys, monkeypatch, offset):
    print(f"a comparator offset of {offset * 1e3:+.0f} mV")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    trigger_folder(tmp_path, offset)
    values = figures(capsys, "trigger", tmp_path)
    trip = 0.485 + offset
    assert float(values["offset_mv"]) == pytest.approx(offset * 1e3, abs=0.1)
    assert float(values["fire_margin_mv"]) == pytest.approx((0.45 + 8 * 8.2e-3 - trip) * 1e3, abs=0.1)
    assert float(values["quiet_margin_mv"]) == pytest.approx((trip - 0.45 - 2 * 8.2e-3) * 1e3, abs=0.1)


def test_trigger_margin_has_no_value_on_the_wrong_outcome(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    trigger_folder(tmp_path, 0.0, fires8=False, fires2=True)
    values = figures(capsys, "trigger", tmp_path)
    assert values["fire_margin_mv"] == "failed" and values["quiet_margin_mv"] == "failed"


@pytest.mark.parametrize("taus", [(130e-6, 120e-6), (120e-6, 130e-6)])
def test_decay_takes_the_shorter_chain(tmp_path, capsys, taus):
    print(f"chains decaying in {taus[0] * 1e6:.0f} and {taus[1] * 1e6:.0f} us, reset at 100 pA on 500 fF")
    time = np.linspace(0, 600e-6, 6001)
    for chain, tau in zip(("c", "nc"), taus):
        value = 1.0 + np.where(time > post.EVENT, 2e-3 * np.exp(-(time - post.EVENT) / tau), 0)
        write(tmp_path, f"decay_{chain}", {f"v(xchannel.out_{chain})": value}, time=time)
    (tmp_path / "run.log").write_text("charge = 20e-15\n")
    slew_time = np.linspace(0, 40e-6, 4001)
    since = np.clip(slew_time - post.EVENT, 0, None)
    core = 0.55 + np.where(slew_time > post.EVENT + 0.1e-6, 0.04 - 100e-12 / 500e-15 * since, 0)
    write(tmp_path, "slew", {"v(xchannel.xcsa.vo_c)": core}, time=slew_time)
    values = figures(capsys, "decay", tmp_path)
    assert float(values["decay_us"]) == pytest.approx(120, rel=2e-3)
    assert float(values["feedback_ff"]) == pytest.approx(500, rel=1e-3)
    assert float(values["i0_pa"]) == pytest.approx(100, rel=1e-3)


def test_a_garbled_trace_fails_the_bench(tmp_path, capsys):
    (tmp_path / "run.log").write_text("charge = 2.7e-14\n")
    write(tmp_path, "gain", {"v(shape)": cr_rc2(0.2214)})
    text = (tmp_path / "gain.txt").read_text().splitlines()
    (tmp_path / "gain.txt").write_text("\n".join(text[:400]) + "\n" + text[400][:10] + "\n")
    assert post.main(["gain", "--dir", str(tmp_path)]) == 1
    assert "fields where the header has" in capsys.readouterr().err
