# ENC split by noise source

import math
from pathlib import Path

import numpy as np
import pytest

from empra import noisesplit

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = [(CASES / "noise_split_netlist.sp").read_text()]
VOLTS_PER_ELECTRON = 1e-6

# the ENC that tests/cases/make_noise_split.py gave each group
EXPECTED = {"input_white": 300, "input_flicker": 400, "sensor": 200, "reset": 100, "chain_other": 90,
            "nc_chain": 50, "diffamp": 70, "shaper": 60, "bias": 24, "rest": 7}


def split(names, vectors):
    power, owners = noisesplit.group_power(names, vectors, NETLIST)
    return noisesplit.enc_table(vectors["frequency"], power, vectors[noisesplit.TOTAL] ** 2, VOLTS_PER_ELECTRON), owners


def test_groups_and_sum():
    print("splitting the synthetic spectra")
    names, vectors = noisesplit.read_raw(CASES / "noise_split_good.raw")
    table, owners = split(names, vectors)
    for group, enc in EXPECTED.items():
        assert table[group] == pytest.approx(enc, rel=1e-6, abs=1e-6), group
    total = math.sqrt(sum(enc ** 2 for enc in EXPECTED.values()))
    assert table["total"] == pytest.approx(total, rel=1e-9)
    assert table["sum"] == pytest.approx(total, rel=1e-9)

    # grouped by nets: the segment on a non-collecting net is not the input device
    assert owners["m.xchannel.xcsa.x7.msky130_fd_pr__nfet_01v8"][0] == "nc_chain"
    assert owners["m.xchannel.xcsa.x1.msky130_fd_pr__nfet_01v8"][0] == "input"
    assert owners["m.xchannel.xcsa.x3.msky130_fd_pr__pfet_01v8_lvt"][0] == "reset"
    assert owners["d.xsensor.dbulk_c"][0] == "sensor"
    assert owners["rga"][0] == "rest"

    # each device keeps its nodes and model, for the listing by device
    _, _, nodes, model = owners["m.xchannel.xcsa.x7.msky130_fd_pr__nfet_01v8"]
    assert nodes == ["fold_nc", "in_c", "vss", "vss"]
    assert model == "sky130_fd_pr__nfet_01v8"


def test_enc_scales_with_signal():
    names, vectors = noisesplit.read_raw(CASES / "noise_split_good.raw")
    power, _ = noisesplit.group_power(names, vectors, NETLIST)
    table = noisesplit.enc_table(vectors["frequency"], power, vectors[noisesplit.TOTAL] ** 2, 2 * VOLTS_PER_ELECTRON)
    assert table["input_flicker"] == pytest.approx(200, rel=1e-6)


@pytest.mark.parametrize("case", ["noise_split_truncated.raw", "noise_split_garbled.raw", "noise_split_nan.raw",
                                  "noise_split_missing.raw"])
def test_bad_raw_fails(case):
    print(f"reading {case}, which must fail")
    with pytest.raises(noisesplit.SplitError):
        noisesplit.read_raw(CASES / case)


def test_unknown_device_fails():
    names, vectors = noisesplit.read_raw(CASES / "noise_split_good.raw")
    vectors["onoise_r.xchannel.xcsa.rstray"] = vectors["onoise_rga"]
    with pytest.raises(noisesplit.SplitError, match="matches no element"):
        split(names + ["onoise_r.xchannel.xcsa.rstray"], vectors)


def test_missing_device_fails():
    names, vectors = noisesplit.read_raw(CASES / "noise_split_good.raw")
    dropped = "onoise_d.xsensor.dbulk_c"
    kept = [name for name in names if not name.startswith(dropped)]
    with pytest.raises(noisesplit.SplitError, match="differs from onoise_spectrum"):
        split(kept, vectors)


def test_inconsistent_device_fails():
    names, vectors = noisesplit.read_raw(CASES / "noise_split_good.raw")
    vectors["onoise.m.xchannel.xcsa.x0.msky130_fd_pr__nfet_01v8.1overf"] = np.zeros(3)
    with pytest.raises(noisesplit.SplitError, match="do not add up"):
        split(names, vectors)


def test_unknown_generator_fails():
    names, vectors = noisesplit.read_raw(CASES / "noise_split_good.raw")
    name = "onoise_rga_shot"
    vectors[name] = np.zeros(3)
    with pytest.raises(noisesplit.SplitError, match="unknown noise generator"):
        split(names + [name], vectors)


def test_members_sum_fingers_on_the_same_nets():
    print("two fingers of one source and a lone mirror, in quadrature")
    frequency = np.logspace(1, 8, 141)
    flat = np.full(frequency.shape, 1e-16)
    owners = {
        "m.a.x1": ("chain_other", flat, ["fold_c", "pbs_c", "vdd", "vdd"], "sky130_fd_pr__pfet_01v8"),
        "m.a.x2": ("chain_other", flat, ["vdd", "pbs_c", "fold_c", "vdd"], "sky130_fd_pr__pfet_01v8"),
        "m.a.x3": ("chain_other", 4 * flat, ["nb_c", "nb_c", "vss", "vss"], "sky130_fd_pr__nfet_01v8"),
        "m.a.x4": ("shaper", flat, ["out", "ib", "vdd", "vdd"], "sky130_fd_pr__pfet_01v8"),
    }
    listed = noisesplit.members(owners, "chain_other", frequency, VOLTS_PER_ELECTRON)
    single = noisesplit.measure.enc(frequency, np.sqrt(flat), VOLTS_PER_ELECTRON)
    assert [(count, nodes) for _, count, _, nodes in listed] == [(1, "gate nb_c, channel nb_c vss"), (2, "gate pbs_c, channel fold_c vdd")]
    assert listed[0][0] == pytest.approx(2 * single, rel=1e-9)
    assert listed[1][0] == pytest.approx(math.sqrt(2) * single, rel=1e-9)
