# Tian probe on the extracted charge-amplifier pair

from pathlib import Path

import pytest

from empra import stability, tian

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "csa_pair.spice"
CASE = Path(__file__).resolve().parent / "cases" / "csa_pair_extracted.spice"

UNITS = 4


def model(element):
    count = element.nodes and len(element.nodes)
    return element.words[1 + count].lower() if count and len(element.words) > 1 + count else ""


def feedback_side(netlist, output, inverting, reset):
    """The elements that join a charge amplifier's output to its input or reset gate, found by model and nets."""
    parts = {"feedback units": set(), "reset": set(), "replica": set(), "clamp": set(), "coupling": set()}
    for element in tian.elements(netlist, "csa_pair"):
        nodes, kind = element.nodes, model(element)
        if nodes is None:
            continue
        channel = set(nodes[0:3:2]) if len(nodes) == 4 else set()
        if "cap_mim" in kind and set(nodes[:2]) == {inverting, output}:
            parts["feedback units"].add(element.name)
        elif "pfet" in kind and nodes[1] == reset and channel == {inverting, output}:
            parts["reset"].add(element.name)
        elif "pfet" in kind and nodes[1] == reset and channel == {reset, output}:
            parts["replica"].add(element.name)
        elif "nfet" in kind and nodes[1] == output and channel == {output, inverting}:
            parts["clamp"].add(element.name)
        elif element.name[0] in "cC" and set(nodes) in ({output, inverting}, {output, reset}):
            parts["coupling"].add(element.name)
    return parts


def check_chains(netlist):
    for name, cell, output, feedback in stability.LOOPS:
        if cell != "csa_pair":
            continue
        inverting, reset = feedback
        print(f"breaking {name} at {output}")
        parts = feedback_side(netlist, output, inverting, reset)
        assert len(parts["feedback units"]) == UNITS, f"{name}: feedback units {sorted(parts['feedback units'])}"
        for part in ("reset", "replica", "clamp"):
            assert parts[part], f"{name}: no {part} device between {output} and {inverting} or {reset}"
        probed = tian.insert(netlist, cell, output, feedback)
        assert set(probed.moved) == set().union(*parts.values())
        far = output + tian.PROBE_SIDE
        for element in tian.elements(probed.text, cell):
            if element.name in probed.moved:
                assert output not in element.nodes and far in element.nodes
            elif element.nodes and far in element.nodes:
                assert element.name.lower() in ("vtian", "etian_feedback"), f"{element.name} moved unasked"


def test_the_check_on_the_hand_written_extraction():
    netlist = CASE.read_text()
    check_chains(netlist)
    assert feedback_side(netlist, "vo_c", "in_c", "irst_c")["coupling"] == {"Cw1", "Cw4"}


def test_the_check_refuses_a_unit_left_behind():
    netlist = CASE.read_text().replace("X11 in_c vo_c", "X11 in_c xcf_c_bottom")
    with pytest.raises(AssertionError, match="feedback units"):
        check_chains(netlist)


def test_extracted_core():
    assert EXTRACTED.is_file(), f"no {EXTRACTED}: make test builds it with signoff extract"
    check_chains(EXTRACTED.read_text())
