# Code-table tests on synthetic AC responses and run logs

import math

import numpy as np
import pytest

from empra import gcodes, post

from test_post import WAVE, cr_rc2, write

FREQUENCIES = np.array([100e3, gcodes.FREQUENCY, 125e3])
# collecting response, and each branch's share of the nc response, with a crosstalk of 1%
COLLECTING = 0.3 - 0.2j
SHARES = {"a": 0.51, "b": 0.11, "c_fixed": 0.08, "f3": 0.16, "f2": 0.08, "f1": 0.04, "f0": 0.02}
CROSSTALK = 0.01


def write_ac(folder, name, value):
    """An AC table of a response, as the deck's tp step upward gives it, opposite to the test pulse."""
    lines = ["frequency v(shape) v(shape)"]
    for index, frequency in enumerate(FREQUENCIES):
        point = -value * (1 + 0.01 * (index - 1))
        lines.append(f"{frequency:.8e} {point.real:.8e} {point.imag:.8e}")
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def responses(code, shares=SHARES, phase=1.0, loading=0.0):
    """Collecting and nc responses at a code, the nc chain lagging by phase and its follower losing loading under the whole leg."""
    g = sum(shares[name] for name in gcodes.steered(*code))
    collecting = COLLECTING * (1 - CROSSTALK * g)
    return collecting, -g * phase * COLLECTING / (1 + loading * g)


def true_gain(code, shares=SHARES, phase=1.0, loading=0.0):
    g = sum(shares[name] for name in gcodes.steered(*code))
    return (g * phase / (1 + loading * g) / (1 - CROSSTALK * g)).real


def gcodes_folder(folder, shares=SHARES, phase=1.0, direct_scale=1.0, loading=0.0):
    codes = {"c000": (0, 0, 0, 0), "c100": (1, 0, 0, 0), "c010": (0, 1, 0, 0), "c001_f15": (0, 0, 1, 15),
             "c001_f7": (0, 0, 1, 7), "c001_f11": (0, 0, 1, 11), "c001_f13": (0, 0, 1, 13), "c001_f14": (0, 0, 1, 14)}
    for name, code in codes.items():
        collecting, other = responses(code, shares, phase, loading)
        write_ac(folder, f"ac_{name}_c", collecting)
        write_ac(folder, f"ac_{name}_nc", other)
    for name, code in gcodes.DIRECT.items():
        g = true_gain(code, shares, phase, loading) * direct_scale
        for chain, height in (("c", 0.2), ("nc", -0.2 * g)):
            write(folder, f"{name}_{chain}", {"v(shape)": cr_rc2(height) + WAVE})
            write(folder, f"quiet_{name}_{chain}", {"v(shape)": 0.45 + WAVE})


def figures(capsys, folder, command="shares", code=0):
    assert gcodes.main([command, "--dir", str(folder)]) == code
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = value
    return values


def test_unit_shares_add_up():
    print("the branches' unit shares make the architecture's codes")
    assert gcodes.nominal(gcodes.COARSE["c111"]) == pytest.approx(1.0)
    assert gcodes.nominal(gcodes.COARSE["c110"]) == pytest.approx(0.618, abs=5e-4)
    assert gcodes.nominal(gcodes.COARSE["c100"]) == pytest.approx(0.509, abs=5e-4)
    assert gcodes.nominal(gcodes.COARSE["c001"]) == pytest.approx(0.382, abs=5e-4)
    for level in range(16):
        assert gcodes.nominal(gcodes.FINE[f"f{level}"]) == pytest.approx(1 - post.FINE_STEP * level)


def test_codes_are_summed_from_the_branches(tmp_path, capsys):
    print("known shares and a 1% crosstalk into the collecting pulse")
    gcodes_folder(tmp_path)
    values = figures(capsys, tmp_path)
    whole = sum(SHARES.values())
    for name, share in SHARES.items():
        assert float(values[f"share_{name}"]) == pytest.approx(share / (1 - CROSSTALK * whole), rel=1e-4)
    for name, code in {**gcodes.COARSE, **gcodes.FINE}.items():
        assert float(values[f"g_{name}"]) == pytest.approx(true_gain(code), rel=1e-4, abs=1e-6)
    assert float(values["g_f1"]) < float(values["g_f0"])
    for name in gcodes.DIRECT:
        assert float(values[f"check_{name}_pct"]) == pytest.approx(0, abs=0.01)


def test_a_lagging_chain_counts_by_the_real_part(tmp_path, capsys):
    phase = complex(math.cos(0.05), -math.sin(0.05))
    print(f"the nc chain lagging by 0.05 rad, so G falls by {(1 - phase.real) * 100:.3f}%")
    gcodes_folder(tmp_path, phase=phase)
    values = figures(capsys, tmp_path)
    assert float(values["g_c111"]) == pytest.approx(true_gain(gcodes.COARSE["c111"], phase=phase), rel=1e-4)


def test_the_check_catches_a_sum_off_the_direct_g(tmp_path, capsys):
    print("direct G 0.5% above the sum at every checked code")
    gcodes_folder(tmp_path, direct_scale=1.005)
    values = figures(capsys, tmp_path)
    for name in gcodes.DIRECT:
        assert float(values[f"check_{name}_pct"]) == pytest.approx(100 / 1.005 - 100, abs=0.01)
    assert float(values["check_pct"]) == pytest.approx(100 / 1.005 - 100, abs=0.01)


def test_the_check_shows_a_follower_that_the_sum_leaves_out(tmp_path, capsys):
    print("the nc follower 0.3% down under the whole leg, which a sum of single branches misses")
    gcodes_folder(tmp_path, loading=0.003)
    values = figures(capsys, tmp_path)
    runs = {"c000": (0, 0, 0, 0), "c100": (1, 0, 0, 0), "c010": (0, 1, 0, 0), "c001_f15": (0, 0, 1, 15),
            "c001_f7": (0, 0, 1, 7), "c001_f11": (0, 0, 1, 11), "c001_f13": (0, 0, 1, 13), "c001_f14": (0, 0, 1, 14)}
    measured = {name: np.array(responses(code, loading=0.003)) for name, code in runs.items()}
    code = gcodes.DIRECT["c111_f5"]
    collecting, other = measured["c000"] + sum(measured[run] - measured[against] for name, (run, against) in gcodes.BRANCHES.items()
                                               if name in gcodes.steered(*code))
    expected = (-(other / collecting).real / true_gain(code, loading=0.003) - 1) * 100
    print(f"the sum is {expected:.3f}% above the direct G at gf = 5")
    assert expected > 0.15
    assert float(values["check_c111_f5_pct"]) == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("spoil", ["missing file", "no point at the frequency", "real trace", "garbled row"])
def test_a_broken_ac_run_fails(tmp_path, capsys, spoil):
    print(f"ac_c001_f13_nc.txt with {spoil}")
    gcodes_folder(tmp_path)
    path = tmp_path / "ac_c001_f13_nc.txt"
    lines = path.read_text().splitlines()
    if spoil == "missing file":
        path.unlink()
    elif spoil == "no point at the frequency":
        path.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    elif spoil == "real trace":
        path.write_text("\n".join(["frequency v(shape)"] + [" ".join(line.split()[:2]) for line in lines[1:]]) + "\n")
    else:
        path.write_text("\n".join(lines[:2] + [lines[2].replace("e", "x", 1)] + lines[3:]) + "\n")
    assert gcodes.main(["shares", "--dir", str(tmp_path)]) == 1
    assert "ac_c001_f13_nc.txt" in capsys.readouterr().err


def test_a_missing_direct_run_fails(tmp_path, capsys):
    gcodes_folder(tmp_path)
    (tmp_path / "quiet_c111_f5_nc.txt").unlink()
    assert gcodes.main(["shares", "--dir", str(tmp_path)]) == 1
    assert "quiet_c111_f5_nc.txt" in capsys.readouterr().err


def run_log(folder, figures):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("reading\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def table_folder(root, samples, spoil=None):
    rng = np.random.default_rng(7)
    for corner in gcodes.CORNERS:
        for sample in range(samples):
            figures = {f"share_{name}": share for name, share in gcodes.UNIT_SHARE.items()}
            for name, code in {**gcodes.COARSE, **gcodes.FINE}.items():
                figures[f"g_{name}"] = gcodes.nominal(code) + (0.001 if corner == "ff_hot" else 0) + rng.normal(0, 1e-4)
            for name in gcodes.DIRECT:
                figures[f"direct_{name}"] = gcodes.nominal(gcodes.DIRECT[name])
                figures[f"check_{name}_pct"] = 0.01
            if spoil and corner == "ss_cold" and sample == 1:
                figures["g_f7"] = "failed"
            run_log(root / corner / "spec" / "gcodes" / f"{corner}_{sample}", figures)
    run_log(root / "noise" / "spec" / "gcodes_noise" / "tt", {f"enc_{name}_e": 900 + 20 * index for index, name in enumerate(gcodes.NOISE)})


def test_table_gives_mean_and_spread(tmp_path):
    print("three corners of 5 samples, ff_hot 0.001 high")
    table_folder(tmp_path / "runs", 5)
    output = tmp_path / "gcodes.md"
    assert gcodes.main(["table", str(tmp_path / "runs"), str(output), "--command", "make gcodes", "--samples", "5"]) == 0
    text = output.read_text()
    assert text.startswith("<!-- Generated by `make gcodes`")
    row = next(line for line in text.splitlines() if line.startswith("| 110 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert float(cells[1]) == pytest.approx(0.6182, abs=1e-4)
    assert float(cells[2]) == pytest.approx(0.6182, abs=3e-4)
    assert float(cells[6]) == pytest.approx(0.6192, abs=3e-4)
    assert 0 < float(cells[3]) < 1e-3
    assert "| ga gb gc = 000 | 0.000 | 900 |" in text


def test_table_refuses_a_failed_or_missing_sample(tmp_path):
    table_folder(tmp_path / "failed", 3, spoil=True)
    assert gcodes.main(["table", str(tmp_path / "failed"), str(tmp_path / "a.md"), "--command", "x", "--samples", "3"]) == 1
    table_folder(tmp_path / "short", 3)
    assert gcodes.main(["table", str(tmp_path / "short"), str(tmp_path / "b.md"), "--command", "x", "--samples", "4"]) == 1
    assert not (tmp_path / "a.md").exists() and not (tmp_path / "b.md").exists()
