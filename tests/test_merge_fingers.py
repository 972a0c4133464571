import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parent.parent / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

EXTRACTED = """\
* extracted
.subckt pair VDD VSS A B OUT
X0 OUT A VSS VSS sky130_fd_pr__nfet_01v8 ad=1.44 pd=8.36 as=2.88 ps=16.72 w=8 l=1
X1 VSS A OUT VSS sky130_fd_pr__nfet_01v8 ad=1.44 pd=8.36 as=1.44
+ ps=8.36 w=8 l=1
X2 OUT B VSS VSS sky130_fd_pr__nfet_01v8 ad=1.44 pd=8.36 as=1.44 ps=8.36 w=8 l=1
X3 OUT A VSS VSS sky130_fd_pr__nfet_01v8 ad=1.44 pd=8.36 as=1.44 ps=8.36 w=8 l=0.5
X4 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
C0 OUT VSS 2.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if "fet" in line}


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(EXTRACTED))
    assert set(merged) == {"X0", "X2", "X3"}
    words = merged["X0"].split()
    assert words[1:6] == ["OUT", "A", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = merge_fingers.parameters(words[6:])
    # X1 runs the other way round, so its source area joins X0's drain area
    assert values["nf"] == "2"
    assert float(values["w"]) == pytest.approx(16)
    assert float(values["ad"]) == pytest.approx(1.44 + 1.44)
    assert float(values["as"]) == pytest.approx(2.88 + 1.44)
    assert float(values["ps"]) == pytest.approx(16.72 + 8.36)


def test_other_gates_and_lengths_stay_apart():
    merged = devices(merge_fingers.merge(EXTRACTED))
    assert "B" in merged["X2"].split()[2]
    assert "l=0.5" in merged["X3"]


def test_capacitors_and_wiring_are_kept():
    text = merge_fingers.merge(EXTRACTED)
    assert "X4 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85" in text
    assert "C0 OUT VSS 2.5f" in text
    assert text.rstrip().endswith(".ends")


def test_unknown_parameter_is_refused():
    with pytest.raises(ValueError, match="does not handle"):
        merge_fingers.merge(".subckt a D G S\nX0 D G S S sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2\n.ends\n")


def test_garbled_parameter_is_refused():
    with pytest.raises(ValueError, match="not a parameter"):
        merge_fingers.merge(".subckt a D G S\nX0 D G S S sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n")
