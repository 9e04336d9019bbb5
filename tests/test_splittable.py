# G error split table tests

import pytest

from empra import splittable


def sample(folder, corner, index, shift):
    run = folder / f"{corner}_sample_{index}"
    run.mkdir()
    lines = []
    for setting in ("g062", "g051"):
        terms = {"cap": 0.05 + shift, "res": -0.1, "loop": -0.05, "xtalk": -0.01}
        terms["sum"] = sum(terms.values())
        terms["error"] = terms["sum"] + 0.02 * (index if setting == "g062" else -index)
        lines += [f"{setting}_{term}_pct = {value:.6g}" for term, value in terms.items()]
    (run / "post.log").write_text("\n".join(lines) + "\n")


def test_mean_and_three_sigma(tmp_path, capsys):
    print("capacitor terms of 0.05 +- 0.1 at tt and 0.05 +- 0.2 at ff_hot, in both orders")
    for corner, shifts in (("tt", (0.1, -0.1)), ("ff_hot", (-0.2, 0.2))):
        for index, shift in enumerate(shifts, start=1):
            sample(tmp_path, corner, index, shift)
    assert splittable.main([str(tmp_path)]) == 0
    lines = [[cell.strip() for cell in line.strip("|").split("|")] for line in capsys.readouterr().out.splitlines() if line.startswith("|")]
    corners = lines[0][2:]
    rows = {(line[0], line[1]): dict(zip(corners, line[2:])) for line in lines[2:]}
    assert rows["0.62", "Capacitor ratio (%)"] == {"tt": "+0.050 ± 0.424", "ff_hot": "+0.050 ± 0.849"}
    assert rows["0.62", "G error less the sum, largest (%)"] == {"tt": "+0.040", "ff_hot": "+0.040"}
    assert rows["0.51", "G error less the sum, largest (%)"] == {"tt": "-0.040", "ff_hot": "-0.040"}


def test_a_garbled_figure_fails(tmp_path, capsys):
    sample(tmp_path, "tt", 1, 0)
    sample(tmp_path, "tt", 2, 0)
    log = tmp_path / "tt_sample_2" / "post.log"
    log.write_text(log.read_text().replace("g051_res_pct = -0.1", "g051_res_pct = -0.l"))
    assert splittable.main([str(tmp_path)]) == 1
    assert "g051_res_pct" in capsys.readouterr().err


def test_no_samples_fails(tmp_path, capsys):
    assert splittable.main([str(tmp_path)]) == 1
    assert "no sample folders" in capsys.readouterr().err


def test_one_sample_is_no_spread(tmp_path):
    sample(tmp_path, "tt", 1, 0)
    with pytest.raises(splittable.SpiceOutputError):
        splittable.table(splittable.samples(tmp_path))
