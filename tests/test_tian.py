# Tian probe tests

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from empra import measure, spiceout, stability, tian

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
CASES = Path(__file__).resolve().parent / "cases"

LOOP = """\
.subckt amplifier inm out
e1 n1 0 0 inm 1000
rp1 n1 n2 1k
cp1 n2 0 159.155n
e2 n3 0 n2 0 1
rp2 n3 n4 1k
cp2 n4 0 159.155p
e3 o 0 n4 0 1
ro o out 1k
rf out inm 10k
rg inm 0 10k
rl out 0 10k
.ends amplifier
"""

# elements each loop must put on the probe's far side, as full-match patterns
EXPECTED = {
    "csa_c": ["XCf_c1", "XCf_c2", "XCf_c3", "XCf_c4", "XMf_c", "XMr_c", "XMcl_c"],
    "csa_nc": ["XCf_nc1", "XCf_nc2", "XCf_nc3", "XCf_nc4", "XMf_nc", "XMr_nc", "XMcl_nc"],
    "diff_main": [r"X[RM]fb_a\d*", r"X[RM]fb_b\d*", r"X[RM]fb_c\d*", r"XMfb_f3", r"XMfb_f2", r"XMfb_f1", r"XMfb_f0", r"XMfb_ft"],
    "reference": ["XMbuffer_fb"],
    "shaper_stage1": ["XRf1", "XCf1"],
    "shaper_stage2": ["XR2", "XC2"],
}


def expected_loop_gain(frequency):
    # e1 sees the divider 10k || 20k behind 1k, then half of it
    divider = (20e3 * 10e3 / 30e3) / (1e3 + 20e3 * 10e3 / 30e3) / 2
    return np.array([1000 * divider / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6)) for f in frequency])


def sides(text, cell, net):
    """Names of the elements left on net and of those moved to its far side."""
    far = net + tian.PROBE_SIDE
    amplifier, feedback = set(), set()
    for element in tian.elements(text, cell):
        if element.name.lower() in ("vtian", "itian", "etian_amplifier", "etian_feedback") or element.nodes is None:
            continue
        if net in element.nodes:
            amplifier.add(element.name)
        if far in element.nodes:
            feedback.add(element.name)
    assert not amplifier & feedback, f"{sorted(amplifier & feedback)} sit on both sides of the probe"
    return amplifier, feedback


def built_netlist():
    paths = [NETLISTS / f"{cell}.spice" for cell in ("csa_pair", "diffamp", "shaper")]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"no netlist {', '.join(missing)}: run make netlists first"
    return "".join(path.read_text() for path in paths)


# placement on small netlists

def test_insert_moves_the_feedback_side_by_net():
    print("probing a two-pole loop whose feedback resistor joins out to inm")
    probed = tian.insert(LOOP, "amplifier", "out", ["inm"])
    assert probed.moved == ["rf"]
    assert "rf out_tian inm 10k" in probed.text
    assert "ro o out 1k" in probed.text and "rl out 0 10k" in probed.text
    assert "vtian out out_tian dc 0 ac {tian_volts}" in probed.text
    assert probed.text.index("itian") < probed.text.index(".ends")


def test_insert_joins_continuation_lines():
    probed = tian.insert(".subckt cell a b\nXm1 b a\n+ 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2\nR1 b 0 1k\n.ends\n", "cell", "b", ["a"])
    assert "Xm1 b_tian a 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2" in probed.text


def test_insert_moves_every_terminal_on_the_net():
    print("a clamp with drain and gate on the output, and a reset device with source and body there")
    netlist = (".subckt cell vo in rst\nXcl vo vo in 0 sky130_fd_pr__nfet_01v8 l=16 w=0.42\n"
               "Xf in rst vo vo sky130_fd_pr__pfet_01v8_lvt l=16 w=2\nXload vo 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22\n.ends\n")
    probed = tian.insert(netlist, "cell", "vo", ["in", "rst"])
    assert "Xcl vo_tian vo_tian in 0 sky130_fd_pr__nfet_01v8 l=16 w=0.42" in probed.text
    assert "Xf in rst vo_tian vo_tian sky130_fd_pr__pfet_01v8_lvt l=16 w=2" in probed.text
    assert "Xload vo 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22" in probed.text


@pytest.mark.parametrize("card, count", [
    ("Cw3 in_c vo_c 4.2e-16", 2),
    ("R1 a b r=1k", 2),
    ("M1 d g s b nmos w=1u l=1u", 4),
    ("X4 vo_c xcasc_c_pcas fold_c vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=3", 4),
    ("X8 in_c vo_c sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83", 2),
    ("xsub a b c sub params: k=2", 3),
    ("E1 n1 0 0 inm 1000", 4),
    ("E2 n1 0 value={v(a)*2}", 2),
    ("G3 n1 0 poly(1) a 0 0 1m", 2),
    ("F1 a b vsense 2", 2),
    ("K1 l1 l2 0.9", None),
])
def test_terminals_of_each_card(card, count):
    assert tian.terminals(card.split()) == count


@pytest.mark.parametrize("cell, net, feedback, complaint", [
    ("nothing", "out", ["inm"], "no subcircuit"),
    ("amplifier", "vo", ["inm"], "no net vo"),
    ("amplifier", "out", ["fb_*"], r"no net fb_\*"),
    ("amplifier", "n4", ["inm"], "no element in amplifier joins n4 to inm"),
])
def test_insert_refuses_what_it_cannot_probe(cell, net, feedback, complaint):
    with pytest.raises(tian.ProbeError, match=complaint):
        tian.insert(LOOP, cell, net, feedback)


def test_insert_refuses_to_move_everything_off_an_inner_net():
    netlist = LOOP.replace(".subckt amplifier inm out", ".subckt amplifier inm")
    with pytest.raises(tian.ProbeError, match="every element on out"):
        tian.insert(netlist, "amplifier", "out", ["*"])


def test_insert_refuses_a_net_split_by_wire_resistance():
    netlist = ".subckt cell vo in\nXcf in__1 vo sky130_fd_pr__cap_mim_m3_1 w=8 l=8\nRw0 in in__1 12.5\nR1 vo in 1meg\nC1 vo 0 1p\n.ends\n"
    with pytest.raises(tian.ProbeError, match="in__1 in cell are pieces of a net split"):
        tian.insert(netlist, "cell", "vo", ["in"])


def test_included_cells_are_written_in_place(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inner.spice").write_text(".subckt inner a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "cells" / "outer.spice").write_text('.include "inner.spice"\n')
    text = tian.expand('* cells\n.include "cells/outer.spice"\n.subckt other c\n.ends\n', tmp_path)
    assert text == "* cells\n.subckt inner a b\nR1 a b 1k\n.ends\n.subckt other c\n.ends\n"
    assert "R1 a_tian b 1k" in tian.insert(text, "inner", "a", ["b"]).text
    with pytest.raises(tian.ProbeError, match="which does not exist"):
        tian.expand(".inc missing.spice\n", tmp_path)


def test_insert_refuses_a_card_it_cannot_read():
    netlist = ".subckt cell a b\nR1 a b 1k\nA1 [a] [b] gate\n.ends\n"
    with pytest.raises(tian.ProbeError, match="cannot tell the terminals of A1"):
        tian.insert(netlist, "cell", "a", ["b"])


# placement on the channel's own netlists

@pytest.mark.parametrize("loop", stability.LOOPS, ids=[loop[0] for loop in stability.LOOPS])
def test_each_loop_of_the_built_netlists(loop):
    name, cell, net, feedback = loop
    print(f"breaking {name} at {cell}/{net} in the schematic netlists")
    probed = tian.insert(built_netlist(), cell, net, feedback)
    amplifier, moved = sides(probed.text, cell, net)
    assert sorted(moved) == sorted(probed.moved)
    for pattern in EXPECTED[name]:
        hits = [element for element in moved if re.fullmatch(pattern, element, re.I)]
        assert len(hits) == 1, f"{name}: {pattern} matches {hits or 'nothing'} among the moved {sorted(moved)}"
    assert len(moved) == len(EXPECTED[name]), f"{name}: moved {sorted(moved)}"
    assert amplifier, f"{name}: nothing is left on {net}"


def test_input_segments_stay_on_the_amplifier_side():
    probed = tian.insert(built_netlist(), "csa_pair", "vo_c", ["in_c", "irst_c"])
    segments = [element for element in tian.elements(probed.text, "csa_pair") if element.name.lower().startswith("xmi_c")]
    assert segments
    for element in segments:
        assert "vo_c_tian" not in element.nodes and "in_c" in element.nodes


def test_extracted_style_case():
    print("breaking both charge amplifiers in a hand-written extraction with renumbered devices")
    netlist = (CASES / "csa_pair_extracted.spice").read_text()
    chains = [
        ("vo_c", ["in_c", "irst_c"], {"X8", "X9", "X10", "X11", "X12", "X13", "X14", "X15", "Cw1", "Cw4"},
         {"X4", "X5", "X7", "X16", "Cw0", "Cw3", "Cw5", "Cw6"}),
        ("vo_nc", ["in_nc", "irst_nc"], {"X23", "X24", "X25", "X26", "X27", "X28", "X29", "Cw8", "Cw9"},
         {"X22", "X30", "X31", "Cw7", "Cw10"}),
    ]
    for net, feedback, expected, stays in chains:
        probed = tian.insert(netlist, "csa_pair", net, feedback)
        amplifier, moved = sides(probed.text, "csa_pair", net)
        assert moved == expected
        assert amplifier == stays
        assert "Rfloat0 net_7_5_3_2 0 1e15" in probed.text and "X6 xcasc_c_nmid xcasc_c_nbs vss vss" in probed.text


# loop gain

def test_loop_gain_of_a_unilateral_loop():
    print("checking the theorem on a loop of known return ratio")
    output, feedback, gain = 1e-3, 2e-4, 0.05
    voltage_run = (-(gain + feedback) / output, 1.0)
    current_run = feedback / (output + gain + feedback)
    assert tian.loop_gain(voltage_run, current_run) == pytest.approx(gain / (output + feedback))


def test_probe_in_ngspice_matches_the_known_loop(tmp_path):
    print("running the probe on an ideal two-pole loop in ngspice")
    deck = tmp_path / "loop.sp"
    deck.write_text("ideal loop\n.param tian_volts=1 tian_amps=0\n" + tian.insert(LOOP, "amplifier", "out", ["inm"]).text
                    + "x1 inm out amplifier\n.control\nset wr_singlescale\nset wr_vecnames\nac dec 20 10 100meg\n"
                    + "wrdata voltage.txt v(x1.tian_amplifier) v(x1.tian_feedback)\nalterparam tian_volts=0\nalterparam tian_amps=1\nreset\n"
                    + "ac dec 20 10 100meg\nwrdata current.txt i(v.x1.vtian)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    voltage = spiceout.read_table(tmp_path / "voltage.txt", ["frequency", "v(x1.tian_amplifier)", "v(x1.tian_feedback)"])
    current = spiceout.read_table(tmp_path / "current.txt", ["frequency", "i(v.x1.vtian)"])
    loop = tian.loop_gain((voltage["v(x1.tian_amplifier)"], voltage["v(x1.tian_feedback)"]), current["i(v.x1.vtian)"])
    frequency = voltage["frequency"]
    assert np.allclose(loop, expected_loop_gain(frequency), rtol=1e-3)
    crossover, margin = measure.phase_margin(frequency, loop)
    known_crossover, known_margin = measure.phase_margin(frequency, expected_loop_gain(frequency))
    assert margin == pytest.approx(known_margin, abs=0.2)
    assert crossover == pytest.approx(known_crossover, rel=1e-2)


# figures and run checks

@pytest.mark.parametrize("first, second", [(61.0, 52.0), (52.0, 61.0)])
def test_each_row_takes_its_smaller_margin(first, second):
    margins = {(loop[0], setting): 80.0 for loop in stability.LOOPS for setting in stability.SETTINGS}
    margins["csa_c", "g1"], margins["csa_nc", "g0"] = first, second
    margins["reference", "g0"], margins["diff_main", "g1"] = first, second
    margins["shaper_stage1", "g1"], margins["shaper_stage2", "g0"] = second, first
    assert stability.worst(margins) == {"csa_pm_deg": 52.0, "diff_pm_deg": 52.0, "shaper_pm_deg": 52.0}


def test_every_loop_runs_at_both_settings():
    assert set(stability.SETTINGS) == {"g1", "g0"}
    assert stability.SETTINGS["g1"] == (1, 1, 1, 0, 0, 0, 0) and stability.SETTINGS["g0"] == (0, 0, 0, 0, 0, 0, 0)
    with pytest.raises(KeyError):
        stability.worst({(loop[0], "g1"): 60.0 for loop in stability.LOOPS})


@pytest.mark.parametrize("log, setting, complaint", [
    ("v(ga) = 1.8e+00\nv(gb) = 1.8e+00\nv(gc) = 1.8e+00\nv(gf0) = 0.0e+00\nv(gf1) = 0.0e+00\nv(gf2) = 0.0e+00\nv(gf3) = 0.0e+00\n", "g1", None),
    ("v(ga) = 0.0e+00\nv(gb) = 1.2e-09\nv(gc) = 0.0e+00\nv(gf0) = 0.0e+00\nv(gf1) = 0.0e+00\nv(gf2) = 0.0e+00\nv(gf3) = 0.0e+00\n", "g0", None),
    ("v(ga) = 1.8e+00\nv(gb) = 1.8e+00\nv(gc) = 1.8e+00\nv(gf0) = 0.0e+00\nv(gf1) = 1.8e+00\n", "g1", "gf1 sits at 1.8 V"),
    ("v(ga) = 1.8e+00\nv(gb) = 1.8e+00\nv(gc) = 1.8e+00\n", "g1", "no operating point of gf0"),
    ("v(ga) = 1.8e+00\nv(gb) = 1.8e+00\nv(gc) = 1.8e+00\n", "g0", "ga sits at 1.8 V"),
    ("v(ga) = 0.0e+00\nv(gb) = 0.0e+00\n", "g0", "no operating point of gc"),
    ("v(ga) = 0.0e+00\nv(gb) = 0.0e+00\nv(gc) = nan%\n", "g0", "not a number"),
    ("", "g1", "no operating point of ga"),
])
def test_pins_are_checked_in_the_log(log, setting, complaint):
    if complaint is None:
        stability.check_pins(log, setting, 1.8)
    else:
        with pytest.raises(stability.StabilityError, match=complaint):
            stability.check_pins(log, setting, 1.8)


def test_deck_sets_the_gain_pins(tmp_path):
    deck, _, moved = stability.write_deck(tmp_path, "shaper_stage1_g0", "shaper", "o1", ["sum1"], "g0",
                                          ".subckt shaper vdd vss in vbl ib out\nR1 sum1 o1 1k\nR2 o1 0 1k\n.ends\n", tmp_path / "header.spice")
    text = deck.read_text()
    assert moved == ["R1"]
    assert text.index(".param g_a=0 g_b=0 g_c=0 g_f0=0 g_f1=0 g_f2=0 g_f3=0") > text.index("fixture.spice")
    assert "print v(ga) v(gb) v(gc) v(gf0) v(gf1) v(gf2) v(gf3)" in text
