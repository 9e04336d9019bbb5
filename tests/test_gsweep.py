# G sweep tests on known lines and runs

import math
from pathlib import Path

import numpy as np
import pytest

from empra import cpg, gsweep
from empra.spiceout import SpiceOutputError

CASES = Path(__file__).resolve().parent / "cases"


def box_gaussian_fwhm(width, sigma):
    """FWHM of a box of this width convolved with a Gaussian, by bisection on the closed form."""
    def level(x):
        return math.erf((x + width / 2) / (sigma * math.sqrt(2))) - math.erf((x - width / 2) / (sigma * math.sqrt(2)))

    half = level(0) / 2
    low, high = 0.0, width + 10 * sigma
    for _ in range(200):
        middle = (low + high) / 2
        if level(middle) > half:
            low = middle
        else:
            high = middle
    return 2 * low


def test_ideal_line_is_narrowest_at_first_order_gain():
    print("w = 0, instant collection, no holes and no noise: narrowest at (lambda/T - 1)/(lambda/T + 1), amplitude (1 + G)/2")
    depths = np.linspace(0, 1, 201)
    gains = np.round(np.arange(101) * 0.01, 4)
    for mu_tau in cpg.ELECTRON_MU_TAUS:
        sensor = cpg.Sensor(mu_tau, near_field=1e-6, hole_mu_tau=0)
        # take the last depth just short of the anode, so that the ideal grid's step lies ahead of its electrons
        charges = np.array([cpg.final_charge(sensor, min(depth, 0.999)) for depth in depths])
        widths = {}
        for gain in gains:
            found = cpg.line(cpg.spread(depths, charges[:, 0] - gain * charges[:, 1]), 0.0)
            widths[gain] = (found.fwhm / cpg.ENERGY_KEV, found.volts)
        narrowest = min(gains, key=lambda gain: widths[gain][0])
        optimum = cpg.gain_optimum(sensor.reach)
        print(f"mu*tau {mu_tau:g}: narrowest at {narrowest:.2f}, first order {optimum:.3f}")
        assert narrowest == pytest.approx(optimum, abs=0.01)
        assert widths[narrowest][1] == pytest.approx((1 + narrowest) / 2 * cpg.PAIRS, rel=0.01)


def test_fwhm_of_box_convolved_with_gaussian():
    print("a 4-sigma box in a Gaussian blur, and a Gaussian alone, read from the line")
    sigma = 1.0
    for width in (0.0, 4.0, 10.0):
        peaks = np.linspace(100 - width / 2, 100 + width / 2, 20001)
        found = cpg.line(peaks, sigma, scale=100.0)
        expected = box_gaussian_fwhm(width, sigma) if width else 2 * math.sqrt(2 * math.log(2)) * sigma
        print(f"box {width:g}: {found.fwhm:.4f} against {expected:.4f}")
        assert found.fwhm == pytest.approx(expected, rel=0.01)
        assert found.centroid == 100.0

    # share inside: 76.1% of a Gaussian, and the closed form for the box
    assert cpg.line(np.full(100, 100.0), 1.0, scale=100.0).inside == pytest.approx(0.761, abs=0.005)
    found = cpg.line(np.linspace(98, 102, 20001), 1.0, scale=100.0)
    half = found.fwhm / 2
    start = np.linspace(-2, 2, 4001)
    inside = np.mean([(math.erf((half - u) / math.sqrt(2)) - math.erf((-half - u) / math.sqrt(2))) / 2 for u in start])
    assert found.inside == pytest.approx(inside, abs=0.005)


def test_fwhm_reader_interpolates_crossings():
    print("a triangle of height 2 and base 4 has an FWHM of 2")
    axis = np.linspace(-3, 3, 61)
    density = np.clip(2 - np.abs(axis), 0, None)
    width, low, high = cpg.fwhm(axis, density)
    assert (width, low, high) == (pytest.approx(2.0), pytest.approx(-1.0), pytest.approx(1.0))


def test_fwhm_reader_refuses_broken_lines():
    print("a line cut at half height, with a NaN, or empty must fail")
    axis = np.linspace(0, 1, 11)
    with pytest.raises(cpg.LineError):
        cpg.fwhm(axis, np.linspace(0, 1, 11))
    with pytest.raises(cpg.LineError):
        cpg.fwhm(axis, np.where(axis == 0.5, np.nan, 1.0))
    with pytest.raises(cpg.LineError):
        cpg.fwhm(axis, np.zeros(11))
    with pytest.raises(cpg.LineError):
        cpg.spread([0, 0.5], [1.0, 2.0])


def test_currents_carry_the_carriers_charge():
    print("PWL charge against the closed form, electrons out of grid_c positive and nc negative")
    sensor = cpg.Sensor(6e-3)
    for depth in (0.0, 0.3, 0.97, 0.99, 1.0):
        time, current_c, current_nc = cpg.currents(sensor, depth)
        expected = cpg.expected_charge(sensor, depth)
        scale = cpg.PAIRS * cpg.ELECTRON
        assert cpg.pwl_charge(time, current_c) == pytest.approx(expected[0], abs=1e-4 * scale)
        assert cpg.pwl_charge(time, current_nc) == pytest.approx(expected[1], abs=1e-4 * scale)
    c, nc = cpg.final_charge(cpg.Sensor(1e3, hole_mu_tau=0), 0.5)
    assert c == pytest.approx(cpg.PAIRS * (1 - 0.25), rel=1e-3)
    assert nc == pytest.approx(-cpg.PAIRS * 0.25, rel=1e-3)

    # the near-anode transition is resolved to a few hundred picoseconds
    time, _, _ = cpg.currents(sensor, 0.5)
    arrival = 0.5 / sensor.electron_speed
    near = time[(time > arrival - 10e-9) & (time < arrival)]
    assert len(near) >= 20


def test_codes_follow_the_fixture():
    print("eight codes without g_f0, 24 with it, and a half set refused")
    table, fine = gsweep.codes(".param g_a=1 g_b=1 g_c=1\n")
    assert not fine and len(table) == 8
    assert [code.gain for code in table if code.name == "101"] == [0.891]
    table, fine = gsweep.codes(".param g_a=1 g_b=1 g_c=1\n.param g_f0=0 g_f1=0 g_f2=0 g_f3=0\n")
    assert fine and len(table) == 24
    five = next(code for code in table if code.name == "111/5")
    assert five.gain == pytest.approx(0.8995)
    assert dict(five.pins) == {"g_a": 1, "g_b": 1, "g_c": 1, "g_f0": 1, "g_f1": 0, "g_f2": 1, "g_f3": 0}
    with pytest.raises(gsweep.SweepError):
        gsweep.codes(".param g_f0=0 g_f1=0\n")


def test_enc_fit_keeps_the_linear_term():
    print("ENC^2 = 8e5 + 6e5 G + 2e5 G^2 back from eight codes")
    gains = np.array(list(gsweep.COARSE.values()))
    fit = gsweep.enc_fit(gains, np.sqrt(8e5 + 6e5 * gains + 2e5 * gains ** 2))
    assert fit == pytest.approx([2e5, 6e5, 8e5], rel=1e-6)
    assert gsweep.enc_at(0.5, {}, fit) == pytest.approx(math.sqrt(8e5 + 3e5 + 0.5e5))


INSTANCES = [("e0", 0.0, 0), ("e0", 1.0, 1)]


def test_model_peaks_are_read():
    print("peaks of 150 and 175 mV above a 480 mV baseline")
    peaks = gsweep.read_peaks(CASES / "gsweep_good.log", INSTANCES)
    assert peaks == {0: pytest.approx(0.150), 1: pytest.approx(0.175)}


@pytest.mark.parametrize("name", ["gsweep_missing.log", "gsweep_garbled.log", "gsweep_inverted.log", "gsweep_unsettled.log", "gsweep_absent.log"])
def test_broken_model_output_fails(name):
    print(f"{name} must fail")
    with pytest.raises((SpiceOutputError, gsweep.SweepError)):
        gsweep.read_peaks(CASES / name, INSTANCES)


def test_charge_check_refuses_a_lost_corner():
    print("a PWL that delivered 3% less than it holds must fail")
    held = cpg.PAIRS * cpg.ELECTRON
    assert gsweep.check_charges(CASES / "gsweep_good.log", {"e0_c": held}, "good") < 1e-3
    with pytest.raises(gsweep.SweepError):
        gsweep.check_charges(CASES / "gsweep_good.log", {"e0_c": held / 0.97}, "short")
