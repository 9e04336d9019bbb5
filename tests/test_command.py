# Command bench environment tests

import pytest

from empra import command

GIVEN = {"SIGNOFF_DIR": "run", "SIGNOFF_NETLIST": "run/cells.spice", "SIGNOFF_HEADER": "run/header.spice",
         "SIGNOFF_VDD": "1.7", "SIGNOFF_TEMP": "-20"}


def test_reads_the_corner(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "run").mkdir()
    for name in ("cells.spice", "header.spice"):
        (tmp_path / "run" / name).write_text("* empty\n")
    for name, value in GIVEN.items():
        monkeypatch.setenv(name, value)
    folder, netlist, header, supply, temperature = command.environment()
    assert (str(folder), netlist.name, header.name, supply, temperature) == ("run", "cells.spice", "header.spice", 1.7, -20.0)


@pytest.mark.parametrize("name", sorted(GIVEN))
def test_a_missing_setting_fails(monkeypatch, name):
    for other, value in GIVEN.items():
        monkeypatch.setenv(other, value)
    monkeypatch.delenv(name)
    with pytest.raises(command.CommandError, match=name):
        command.environment()


def test_a_garbled_supply_fails(monkeypatch):
    for name, value in GIVEN.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(command.CommandError, match="1.8V"):
        command.environment()


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "header.spice").write_text("* empty\n")
    for name, value in GIVEN.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(command.CommandError, match="cells.spice"):
        command.environment()
