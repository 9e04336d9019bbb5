# MIM fringe removal

from pathlib import Path

import pytest

from empra import fringe

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "csa_pair.spice"


def capacitors(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "cC":
            values[words[0]] = fringe.value(words[3], "test")
    return values


def test_known_subtraction():
    print("removing the fringe of the hand-written pair")
    text, removed, shorted = fringe.remove_fringe((CASES / "fringe_pair.spice").read_text())
    assert shorted == 1
    assert set(removed) == {("a", "b"), ("vss", "x")}

    # two 7.5 um units between a and b, one 5 x 10 um unit between x and vss
    count, amount, total = removed[("a", "b")]
    assert count == 2
    assert amount == pytest.approx(11.4e-15, rel=1e-9)
    assert total == pytest.approx(12.2e-15, rel=1e-9)
    assert removed[("vss", "x")][1] == pytest.approx(5.7e-15, rel=1e-9)

    # the larger capacitor goes first, and one left empty is dropped
    values = capacitors(text)
    assert "C0" not in values
    assert values["C1"] == pytest.approx(0.8e-15, rel=1e-4)
    assert values["C2"] == pytest.approx(14.3e-15, rel=1e-4)
    assert values["C3"] == pytest.approx(3e-15, rel=1e-9)
    assert "X4 a x vss vss sky130_fd_pr__nfet_01v8" in text


@pytest.mark.parametrize("case, message", [
    ("fringe_missing.spice", "no parasitic capacitor"),
    ("fringe_short.spice", "less than"),
    ("fringe_garbled.spice", "without w and l"),
])
def test_bad_netlist_fails(case, message):
    print(f"reading {case}, which must fail")
    with pytest.raises(fringe.FringeError, match=message):
        fringe.remove_fringe((CASES / case).read_text(), case)


def test_empty_netlist_fails():
    with pytest.raises(fringe.FringeError, match="no sky130_fd_pr__cap_mim_m3_1"):
        fringe.remove_fringe("* nothing\n.subckt none a\n.ends\n")


def test_missing_file_fails(tmp_path):
    assert fringe.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_extracted_core(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extracted")
    print(f"removing the fringe of {EXTRACTED}")
    text, removed, _ = fringe.remove_fringe(EXTRACTED.read_text(), str(EXTRACTED))

    # four 7.5 um units per group, and only routing left between the test capacitor's plates
    for chain in ("c", "nc"):
        for other in (f"tpn_{chain}", f"vo_{chain}"):
            count, amount, total = removed[tuple(sorted((f"in_{chain}", other)))]
            assert count == 4
            assert amount == pytest.approx(22.8e-15, rel=1e-9)
            assert 0 <= total - amount < 8e-15
        assert removed[tuple(sorted((f"in_{chain}", f"tpn_{chain}")))][2] - 22.8e-15 < 2e-15
    assert fringe.main([str(EXTRACTED), str(tmp_path / "csa_pair.spice")]) == 0
