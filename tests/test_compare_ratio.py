import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("compare_ratio", Path(__file__).parent.parent / "design/compare_ratio.py")
compare_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_ratio)


def run(folder, values):
    for corner, value in values.items():
        log = folder / "spec/ratio" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"ratio_error_pct = {abs(value)}\nratio_error_signed_pct = {value}\nsupply_ua = 310\n")
    return folder


def test_known_answer(tmp_path):
    alone = compare_ratio.errors(run(tmp_path / "a", {"tt": -0.054, "ss": -0.057}))
    whole = compare_ratio.errors(run(tmp_path / "b", {"tt": -0.050, "ss": -0.060}))
    rows = compare_ratio.compare(alone, whole)
    assert [row[0] for row in rows] == ["ss", "tt"]
    assert rows[0][3] == pytest.approx(-0.003)
    assert rows[1][3] == pytest.approx(0.004)


def test_corners_must_agree(tmp_path):
    alone = compare_ratio.errors(run(tmp_path / "a", {"tt": -0.054}))
    whole = compare_ratio.errors(run(tmp_path / "b", {"ff": -0.050}))
    with pytest.raises(compare_ratio.CompareError, match="other corners"):
        compare_ratio.compare(alone, whole)


def test_missing_figure(tmp_path):
    log = tmp_path / "spec/ratio/tt/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("ratio_error_pct = 0.05\n")
    with pytest.raises(compare_ratio.CompareError, match="0 values"):
        compare_ratio.errors(tmp_path)


def test_no_run(tmp_path):
    with pytest.raises(compare_ratio.CompareError, match="no ratio run"):
        compare_ratio.errors(tmp_path)
