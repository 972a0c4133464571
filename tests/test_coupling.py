import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("coupling", Path(__file__).parent.parent / "design/coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

MACRO = """* lakelight
.subckt lakelight VDD VSS VREF IN CLK DEC D
Cw0 CLK IN 4e-16
Cw1 OUT CLK 1.5e-15
Cw2 IN CLK 1e-16
Cw3 FIRE IN 2.4e-15
Cw4 DEC OUT 3e-17
.ends lakelight
"""
CORE = """* lakelight_core
.subckt lakelight_core VDD VSS VBP VREF IN OUT P1 P1B FIRE FIREB DUMP
Cw0 FIRE IN 2.2e-15
Cw1 OUT VSS 1e-13
.ends
"""
COMPARATOR = """.subckt lakelight_comparator VDD VSS INP INN CLK Q
Cw0 CLK INP 1.3e-15
Cw1 INP Q 2e-17
.ends
"""
PHASES = """.subckt lakelight_phases VDD VSS CLK D P1 P1B FIRE FIREB DUMP
Cw0 CLK D 1e-15
.ends
"""


def write(folder, macro=MACRO, core=CORE, comparator=COMPARATOR, phases=PHASES):
    for name, text in (("lakelight", macro), ("lakelight_core", core), ("lakelight_comparator", comparator),
                       ("lakelight_phases", phases)):
        (folder / f"{name}.spice").write_text(text)


def result(folder):
    macro = coupling.capacitances(folder / "lakelight.spice")
    blocks = {name: coupling.capacitances(folder / f"{name}.spice") for name in coupling.PORTS}
    return coupling.top_level(macro, blocks)


def test_known_answer(tmp_path):
    write(tmp_path)
    found = result(tmp_path)
    # both orders of a pair add up, and each block's own coupling comes off
    assert found[("CLK", "IN")] == pytest.approx(0.5)
    assert found[("FIRE", "IN")] == pytest.approx(0.2)
    assert found[("CLK", "OUT")] == pytest.approx(0.2)
    assert found[("DEC", "OUT")] == pytest.approx(0.01)
    assert found[("P1", "OUT")] == 0.0


def test_a_block_coupling_is_not_taken_twice(tmp_path):
    write(tmp_path, comparator=COMPARATOR.replace("Cw0 CLK INP 1.3e-15", "Cw0 CLK INN 1.3e-15"))
    assert result(tmp_path)[("CLK", "OUT")] == pytest.approx(1.5)


def test_missing_netlist(tmp_path):
    write(tmp_path)
    (tmp_path / "lakelight_phases.spice").unlink()
    with pytest.raises(coupling.CouplingError, match="no extracted netlist"):
        result(tmp_path)


def test_garbled_value(tmp_path):
    write(tmp_path, macro=MACRO.replace("4e-16", "4e-1x6"))
    with pytest.raises(coupling.CouplingError, match="not a capacitance"):
        result(tmp_path)


def test_netlist_without_parasitics(tmp_path):
    write(tmp_path, phases=".subckt lakelight_phases VDD VSS CLK D\n.ends\n")
    with pytest.raises(coupling.CouplingError, match="no capacitor"):
        result(tmp_path)
