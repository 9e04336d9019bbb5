# Model fit tests on synthetic responses

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from empra import model
from empra.spiceout import SpiceOutputError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def smooth_step(time, start=1e-6, rise=20e-9, height=0.05):
    return height * np.clip((time - start) / rise, 0, 1)


def test_shaper_fit_returns_gain_and_time_constants():
    print("stage 1 of -1 with 1.4 us, then two lags of 0.8 and 1.1 us for a gain of 12, all within 1%")
    fine = np.linspace(0, 13e-6, 26001)
    time = np.linspace(0, 13e-6, 3000)
    first = -1.0 * (smooth_step(fine) - model.lowpass(fine, smooth_step(fine), 1.4e-6))
    stage1, tau1, rms = model.fit_lag(time, smooth_step(time), np.interp(time, fine, first), high_pass=True)
    assert stage1 == pytest.approx(-1.0, rel=0.01)
    assert tau1 == pytest.approx(1.4e-6, rel=0.01)
    assert rms < 1e-3
    response = model.shaper_response(fine, smooth_step(fine), 12.0, 1.4e-6, 0.8e-6, 1.1e-6)
    gain, tau2, tau3, rms = model.fit_shaper(time, smooth_step(time), np.interp(time, fine, response), tau1)
    assert gain == pytest.approx(12.0, rel=0.01)
    assert (tau2, tau3) == (pytest.approx(0.8e-6, rel=0.01), pytest.approx(1.1e-6, rel=0.01))
    assert rms < 1e-3


def test_shaper_fit_follows_half_the_gain():
    print("half the stage-1 gain gives half of K, with the poles where they were")
    time = np.linspace(0, 13e-6, 3000)
    response = model.shaper_response(time, smooth_step(time), 6.0, 1.4e-6, 0.9e-6, 0.9e-6)
    gain, tau2, tau3, _ = model.fit_shaper(time, smooth_step(time), response, 1.4e-6)
    assert gain == pytest.approx(6.0, rel=0.01)
    assert tau2 == pytest.approx(0.9e-6, rel=0.01)
    assert tau3 == pytest.approx(0.9e-6, rel=0.01)


def test_lag_fit_returns_gain_and_pole():
    print("a 25 ns lag of a 100 ns charge ramp with a gain of -3")
    time = np.linspace(0, 1e-6, 2001)
    drive = np.clip((time - 0.1e-6) / 100e-9, 0, 1)
    gain, tau, rms = model.fit_lag(time, drive, -3 * model.lowpass(time, drive, 25e-9))
    assert gain == pytest.approx(-3, rel=1e-3)
    assert tau == pytest.approx(25e-9, rel=0.01)
    assert rms < 1e-4


def test_second_order_lag_matches_its_step_response():
    print("unit steps through second-order lags of 40 ns, under, critically and over damped")
    time = np.linspace(0, 1e-6, 2001)
    drive = np.ones_like(time)
    tau = 40e-9
    for damping in (0.5, 1.0, 2.0):
        output = model.resonator(time, drive, tau, damping)
        if damping < 1:
            ringing = math.sqrt(1 - damping ** 2) / tau
            exact = 1 - np.exp(-damping * time / tau) * (np.cos(ringing * time) + damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * time))
        elif damping == 1:
            exact = 1 - np.exp(-time / tau) * (1 + time / tau)
        else:
            fast, slow = ((-damping - sign * math.sqrt(damping ** 2 - 1)) / tau for sign in (1, -1))
            exact = 1 + (fast * np.exp(slow * time) - slow * np.exp(fast * time)) / (slow - fast)
        assert np.max(np.abs(output - exact)) < 1e-9, damping
    with pytest.raises(model.ModelError):
        model.resonator(np.array([0, 1e-9, 3e-9, 4e-9]), np.ones(4), tau, 0.7)


def test_second_order_fit_returns_gain_pole_and_damping():
    print("a 30 ns lag with damping 0.45 and a gain of -0.8 on a 100 ns ramp")
    time = np.linspace(0, 1e-6, 2001)
    drive = np.clip((time - 0.1e-6) / 100e-9, 0, 1)
    gain, tau, damping, rms = model.fit_resonator(time, drive, -0.8 * model.resonator(time, drive, 30e-9, 0.45))
    assert gain == pytest.approx(-0.8, rel=1e-4)
    assert tau == pytest.approx(30e-9, rel=1e-3)
    assert damping == pytest.approx(0.45, rel=1e-3)
    assert rms < 1e-5


def test_decay_fit_and_reset_current():
    print("a 130 us decay, and I0 of 100 pA back from its slope over 500 fF")
    time = np.linspace(0, 400e-6, 801)
    value = np.where(time > 1e-6, 4e-3 * np.exp(-(time - 1e-6) / 130e-6), 0)
    tau, rms = model.fit_decay(time, value, 6e-6)
    assert tau == pytest.approx(130e-6, rel=1e-3)
    assert rms < 1e-3
    height, capacitance = 0.1, 500e-15
    slope = -(100e-12 / capacitance) * math.tanh(height / (130e-6 * 100e-12 / capacitance))
    assert model.reset_current(slope, height, capacitance, 130e-6) == pytest.approx(100e-12, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.reset_current(-slope, height, capacitance, 130e-6)


def test_sensor_capacitance_of_the_bench_model():
    print("1 nF in series with 10 pF and 14 pF through the other 1 nF: 23.25 pF")
    text = (ROOT / "benches" / "sensor.spice").read_text()
    assert model.sensor_capacitance(text) == pytest.approx(23.253e-12, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.sensor_capacitance(text.replace("cig ", "* cig "))


def test_spice_numbers():
    assert model.spice_number("22meg") == pytest.approx(22e6)
    assert model.spice_number("14p") == pytest.approx(14e-12)
    assert model.spice_number("1.6601e-13") == pytest.approx(1.6601e-13)
    with pytest.raises(model.ModelError):
        model.spice_number("p14")


def test_event_peak_reads_a_clean_trace(tmp_path):
    print("a 100 mV pulse on a 450 mV baseline")
    shutil.copy(CASES / "trace_good.txt", tmp_path / "gain_model.txt")
    assert model.event_peak(tmp_path, "gain_model", 1.8, trigger=False) == pytest.approx(100, rel=0.01)


@pytest.mark.parametrize("case", ["trace_garbled.txt", "trace_truncated.txt", "trace_empty.txt", "trace_nan.txt"])
def test_event_peak_refuses_a_spoilt_trace(tmp_path, case):
    print(f"{case} must fail")
    shutil.copy(CASES / case, tmp_path / "gain_model.txt")
    with pytest.raises(SpiceOutputError):
        model.event_peak(tmp_path, "gain_model", 1.8, trigger=False)


def test_event_peak_refuses_a_missing_trace(tmp_path):
    print("a run that wrote no trace must fail")
    with pytest.raises(SpiceOutputError):
        model.event_peak(tmp_path, "function_transistors", 1.8, trigger=True)


def test_event_peak_keeps_the_sign_of_an_inverted_pulse(tmp_path, capsys):
    print("an inverted CPG pulse whose trigger never fires gives a negative peak and a note")
    time = np.linspace(0, 8e-6, 400)
    shape = 0.45 - 0.2 * np.exp(-(((time - 3e-6) / 1e-6) ** 2))
    lines = ["time v(shape) v(trig)"] + [f"{a:.8e} {b:.8e} 0" for a, b in zip(time, shape)]
    (tmp_path / "function_model.txt").write_text("\n".join(lines) + "\n")
    assert model.event_peak(tmp_path, "function_model", 1.8, trigger=True) == pytest.approx(-200, rel=0.01)
    assert "the trigger did not fire" in capsys.readouterr().out


def test_block_log_with_a_garbled_value_fails(tmp_path):
    print("a block log whose gain reads as no number must fail")
    (tmp_path / "chain.log").write_text("g1_base_diff = 1.0\ng1_c_diff = 1.0O9\n")
    with pytest.raises(SpiceOutputError):
        model.read_values(tmp_path / "chain.log", ["g1_base_diff", "g1_c_diff"])


def test_deck_with_an_unfilled_field_fails():
    with pytest.raises(model.ModelError):
        model.fill("title\n.include @HEADER@\n.include @NETLIST@\n", {"HEADER": "h.spice"})


def test_model_compiles():
    print("openvaf must compile model/empra.va")
    assert shutil.which("openvaf"), "openvaf is not installed, so the model cannot be checked"
    output = ROOT / "build" / "test_model" / "empra.osdi"
    output.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(model.SOURCE), "-o", str(output)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert output.stat().st_size > 0


def test_sensor_coupling_between_the_inputs():
    print("1 V on one input puts 13.35 pF worth of charge into the other through Cig")
    text = (ROOT / "benches" / "sensor.spice").read_text()
    assert model.sensor_coupling(text) == pytest.approx(13.354e-12, rel=1e-3)
    assert model.sensor_coupling(text.replace("cig grid_c grid_nc 14p", "cig grid_c grid_nc 28p")) > 1.9 * model.sensor_coupling(text)


def test_a_failed_simulation_stops_the_bench(tmp_path):
    print("a deck that ngspice refuses must raise, not pass")
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = "broken deck\nr1 a 0 1k\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model.ModelError):
        model.simulate(tmp_path, "broken", deck)


def test_log_errors_are_recognised():
    assert model.ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 1e-06")
    assert model.ERROR.search("Error: no such vector v(shape)")
    assert not model.ERROR.search("Warning: singular matrix avoided with gmin")


def test_fits_refuse_a_flat_response():
    time = np.linspace(0, 13e-6, 500)
    with pytest.raises(model.ModelError):
        model.fit_shaper(time, smooth_step(time), np.zeros_like(time), 1e-6)
    with pytest.raises(model.ModelError):
        model.fit_lag(time, smooth_step(time), np.zeros_like(time))
    with pytest.raises(model.ModelError):
        model.fit_decay(time, -smooth_step(time), 2e-6)


def test_stage1_fit_leaves_out_a_slow_edge():
    print("a CR of 1 us behind a 60 ns pole, fitted after the edge: tau1 within 1%, the gain 1 / 0.94 too high")
    fine = np.linspace(0, 13e-6, 26001)
    time = np.linspace(0, 13e-6, 3000)
    edge = model.lowpass(fine, smooth_step(fine), 60e-9)
    first = -1.0 * (edge - model.lowpass(fine, edge, 1e-6))
    gain, tau1, rms = model.fit_lag(time, smooth_step(time), np.interp(time, fine, first), high_pass=True, after=1.4e-6)
    assert tau1 == pytest.approx(1e-6, rel=0.01)
    assert gain == pytest.approx(-1.0 / 0.94, rel=0.01)
    with pytest.raises(model.ModelError):
        model.fit_lag(time, smooth_step(time), np.interp(time, fine, first), high_pass=True, after=14e-6)


def test_gain_fit_on_ideal_amplifiers(tmp_path):
    print("the model bench's charge amplifier deck with ideal amplifiers of A = 16,700 and Cf = 500 fF gives them back")
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / "header.spice").write_text("* ideal cells\n.option reltol=1e-4\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=12\n")
    nodes = {"in_c", "in_nc", "out_c", "out_nc", "diff", "shape", "trig", "vref", "vbl"}
    text = model.fill((model.DECKS / "csa.sp").read_text(), {
        "GATES": "", "HEADER": tmp_path / "header.spice", "NETLIST": CASES / "ideal_channel.spice", "ROOT": ROOT,
        "VDD": 1.8, "WIRES": model.wire_loads(nodes), "CHARGE": "27e-15", "TEST_VOLTS": "0.054",
        "LARGE": "50e-15", "SMALL": "1e-15", "DECAY_STOP": "40e-6", "CHARGE_LOW": "2e-15", "CHARGE_HIGH": "100e-15"})
    log = model.simulate(tmp_path, "csa", text)
    values = model.read_values(log, ["charge", "test_volts"])

    steps = {}
    for run in ("bare", "sensor", "test"):
        table = model.read_table(tmp_path / f"step_{run}.txt", ["time", "v(xcsa.vo_c)"], min_rows=50)
        steps[run] = model.step_height(table["time"], table["v(xcsa.vo_c)"])
    own = 17e-12 + model.wire_to("in_c")
    added = model.sensor_common_capacitance((ROOT / "benches" / "sensor.spice").read_text())
    gain, feedback, test_capacitor = model.charge_amplifier(values["charge"], steps["bare"], steps["sensor"], steps["test"],
                                                            values["test_volts"], own, added)
    print(f"A = {gain:.0f}, Cf = {feedback * 1e15:.2f} fF, Ct = {test_capacitor * 1e15:.2f} fF")
    assert gain == pytest.approx(16700, rel=0.05)
    assert feedback == pytest.approx(500e-15, rel=2e-3)
    assert test_capacitor == pytest.approx(500e-15, rel=2e-3)

    # the one-input capacitance, which the joined step does not add, reads A 2.35 times too high
    held = model.sensor_capacitance((ROOT / "benches" / "sensor.spice").read_text())
    wrong, _, _ = model.charge_amplifier(values["charge"], steps["bare"], steps["sensor"], steps["test"], values["test_volts"], own, held)
    assert wrong > 2 * gain


def test_sensor_common_capacitance():
    print("both inputs moving together: 1 nF in series with 10 pF, 9.90 pF")
    text = (ROOT / "benches" / "sensor.spice").read_text()
    assert model.sensor_common_capacitance(text) == pytest.approx(9.901e-12, rel=1e-3)


def test_charge_amplifier_refuses_a_loaded_step_above_the_bare_one():
    with pytest.raises(model.ModelError):
        model.charge_amplifier(27e-15, 0.052, 0.053, 0.05, 0.054, 17e-12, 9.9e-12)


def test_crosstalk_term_of_ideal_amplifiers():
    print("A = 16,700, Cf = 500 fF with 40.8 pF at each input, G = 0.6195: -0.158%, as the ideal split run reads")
    charge_gain = 1 / (500e-15 * (1 + 1 / 16700) + 40.8e-12 / 16700)
    term = model.crosstalk(13.359e-12, 16700, 16700, charge_gain, charge_gain, 0.61954)
    assert term * 100 == pytest.approx(-0.1583, abs=0.002)
    assert model.crosstalk(13.359e-12, 16700, 16700, charge_gain, charge_gain, 1.0) == pytest.approx(0, abs=1e-12)


def test_feedback_fit_reads_back_a_level_dependence():
    print("500 fF plus 7 fF x 40 mV tanh(v / 40 mV), read back from three steps")
    heights = np.array([0.004, 0.053, 0.197])
    secants = 500e-15 + 7e-15 * np.tanh(heights / 0.04) / (heights / 0.04)
    linear, extra, knee, rms = model.fit_feedback(heights, secants)
    assert linear == pytest.approx(500e-15, rel=1e-3)
    assert extra == pytest.approx(7e-15, rel=0.02)
    assert knee == pytest.approx(0.04, rel=0.02)
    assert rms < 1e-18
    flat = model.fit_feedback(heights, np.full(3, 508e-15))
    assert flat[0] + flat[1] == pytest.approx(508e-15, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.fit_feedback([0.004, -0.05, 0.2], secants)
