import pytest

from lakelight import decks, measure

EXTRACTED = """\
* lakelight_core, extracted
.subckt lakelight_core VDD VSS VBP VREF IN OUT P1 P1B FIRE FIREB DUMP
X0 OUT IN sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
Cw0 IN VSS 3.0e-13
Cw1 OUT IN 1.5e-12
Cw2 VSS OUT 20f
Cw3 xdac_plate_a VSS 1.5e-13
Cw4 OUT xdac_plate_a
+ 2.2e-14
Cw5 DUMP FIRE 9e-16
.ends
.subckt lakelight_bias VDD VSS VBP
C9 VBP IN 1e-12
.ends
"""


def test_spice_values():
    assert decks.spice_value("1.5f") == pytest.approx(1.5e-15)
    assert decks.spice_value("3.2fF") == pytest.approx(3.2e-15)
    assert decks.spice_value("2e-15") == pytest.approx(2e-15)
    assert decks.spice_value("4p") == pytest.approx(4e-12)


def test_garbled_value():
    with pytest.raises(measure.MeasureError, match="not a capacitance"):
        decks.spice_value("1.5x")


def test_core_parasitics():
    loads = decks.core_parasitics(EXTRACTED)
    assert loads["sum"] == pytest.approx(3.0e-13)
    assert loads["sum_out"] == pytest.approx(1.5e-12)
    # plate A's coupling to OUT loads OUT, and is given again on its own
    assert loads["out"] == pytest.approx(20e-15 + 2.2e-14)
    assert loads["plate"] == pytest.approx(1.5e-13)
    assert loads["plate_out"] == pytest.approx(2.2e-14)


def test_schematic_core_has_no_parasitics():
    schematic = ".subckt lakelight_core VDD VSS VBP VREF IN OUT P1 P1B FIRE FIREB DUMP\nxota VDD VSS VSS IN OUT VBP lakelight_ota\n.ends\n"
    assert decks.core_parasitics(schematic) is None


def test_netlist_without_the_core():
    with pytest.raises(measure.MeasureError, match="no subcircuit lakelight_core"):
        decks.core_parasitics(".subckt other A B\nC1 A B 1f\n.ends\n")


def test_slots_are_as_many_as_cores(tmp_path, monkeypatch):
    monkeypatch.setattr(decks.tempfile, "gettempdir", lambda: str(tmp_path))
    monkeypatch.setattr(decks.os, "cpu_count", lambda: 2)
    first, second = decks.free_slot(), decks.free_slot()
    assert first is not None and second is not None
    assert decks.free_slot() is None
    second.close()
    third = decks.free_slot()
    assert third is not None
    first.close()
    third.close()


def test_runs_that_wait_for_a_slot_all_finish(tmp_path, monkeypatch):
    # more decks than slots, each run quick, so later runs start after earlier ones have ended
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\nsleep 0.1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{decks.os.environ['PATH']}")
    monkeypatch.setattr(decks.tempfile, "gettempdir", lambda: str(tmp_path))
    monkeypatch.setattr(decks.os, "cpu_count", lambda: 2)
    runs = []
    for index in range(6):
        deck = tmp_path / f"run_{index}.sp"
        deck.write_text("* empty\n")
        runs.append((deck, None))
    cpu = decks.simulate(runs)
    assert sorted(cpu) == sorted(deck for deck, _ in runs)


def test_a_failed_run_fails_the_bench(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{decks.os.environ['PATH']}")
    monkeypatch.setattr(decks.tempfile, "gettempdir", lambda: str(tmp_path))
    deck = tmp_path / "run.sp"
    deck.write_text("* empty\n")
    with pytest.raises(SystemExit, match="ngspice failed"):
        decks.simulate([(deck, None)])
