import shutil

import pytest

from lakelight import logic

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")

BENCH = logic.Bench("probe", "probe.sv", tally="checks", result="failures")
RESET_BENCH = logic.Bench("probe_reset", "probe.sv", tally="checkpoints", result="unknown_outputs")


def top(tmp_path, body):
    path = tmp_path / "probe.sv"
    path.write_text(f"module probe;\n    initial begin\n{body}\n        $finish;\n    end\nendmodule\n")
    return [path]


def test_figures_read():
    text = "window 2, 10 nA: count 51\nchecks = 12\nFAIL at 3.000 ns: count\nfailures = 1\n"
    assert logic.read_figures(text) == {"checks": 12, "failures": 1}


@needs_icarus
def test_figures_of_a_run(tmp_path):
    files = top(tmp_path, '        $display("checks = 5");\n        $display("failures = 2");')
    assert logic.simulate(BENCH, files, tmp_path / "run") == {"checks": 5, "failures": 2}


@needs_icarus
def test_missing_figure(tmp_path):
    files = top(tmp_path, '        $display("checks = 5");')
    with pytest.raises(logic.LogicError, match="printed no failures"):
        logic.simulate(BENCH, files, tmp_path / "run")


@needs_icarus
def test_no_checks(tmp_path):
    files = top(tmp_path, '        $display("checks = 0");\n        $display("failures = 0");')
    with pytest.raises(logic.LogicError, match="made no checks"):
        logic.simulate(BENCH, files, tmp_path / "run")


@needs_icarus
def test_failed_compile(tmp_path):
    files = top(tmp_path, "        this is not verilog;")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate(BENCH, files, tmp_path / "run")


@needs_icarus
def test_fatal_run(tmp_path):
    files = top(tmp_path, '        $display("checks = 5");\n        $display("failures = 0");\n        $fatal(1, "stop");')
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.simulate(BENCH, files, tmp_path / "run")


@needs_icarus
def test_command_exits_on_a_failed_compile(tmp_path, monkeypatch):
    files = top(tmp_path, "        this is not verilog;")
    monkeypatch.setattr(logic, "BENCHES", (BENCH,))
    monkeypatch.setattr(logic, "sources", lambda bench: files)
    with pytest.raises(SystemExit) as exit_info:
        logic.main([str(tmp_path / "run")])
    assert exit_info.value.code not in (0, None)


@needs_icarus
def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    files = top(tmp_path, '        $display("checks = 5");\n        $display("failures = 0");')
    monkeypatch.setattr(logic, "BENCHES", (BENCH,))
    monkeypatch.setattr(logic, "sources", lambda bench: files)
    logic.main([str(tmp_path / "run")])
    assert capsys.readouterr().out.splitlines() == ["checks = 5", "failures = 0"]


def test_command_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        logic.main([])
    assert exit_info.value.code not in (0, None)


def test_missing_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic.LogicError, match="PDK_ROOT"):
        logic.cell_models()


def reset_top(tmp_path, body):
    folder = tmp_path / "reset"
    folder.mkdir()
    return top(folder, body)


@needs_icarus
def test_dual_command_runs_the_dual_benches(tmp_path, monkeypatch, capsys):
    files = {
        "probe": top(tmp_path, '        $display("checks = 7");\n        $display("failures = 0");'),
        "probe_reset": reset_top(
            tmp_path, '        $display("checkpoints = 4");\n        $display("unknown_outputs = 0");'
        ),
    }
    monkeypatch.setattr(logic, "BENCHES", ())
    monkeypatch.setattr(logic, "DUAL_BENCHES", (BENCH, RESET_BENCH))
    monkeypatch.setattr(logic, "sources", lambda bench: files[bench.name])
    logic.main(["--dual", str(tmp_path / "run")])
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["checks = 7", "failures = 0", "checkpoints = 4", "unknown_outputs = 0"]


@needs_icarus
def test_dual_command_exits_on_a_missing_figure(tmp_path, monkeypatch):
    files = {
        "probe": top(tmp_path, '        $display("checks = 7");\n        $display("failures = 0");'),
        "probe_reset": reset_top(tmp_path, '        $display("checkpoints = 4");'),
    }
    monkeypatch.setattr(logic, "DUAL_BENCHES", (BENCH, RESET_BENCH))
    monkeypatch.setattr(logic, "sources", lambda bench: files[bench.name])
    with pytest.raises(SystemExit) as exit_info:
        logic.main(["--dual", str(tmp_path / "run")])
    assert "printed no unknown_outputs" in str(exit_info.value.code)


@needs_icarus
def test_dual_command_exits_on_a_failed_compile(tmp_path, monkeypatch):
    files = top(tmp_path, "        this is not verilog;")
    monkeypatch.setattr(logic, "DUAL_BENCHES", (BENCH,))
    monkeypatch.setattr(logic, "sources", lambda bench: files)
    with pytest.raises(SystemExit) as exit_info:
        logic.main(["--dual", str(tmp_path / "run")])
    assert "iverilog failed" in str(exit_info.value.code)


def test_design_files_exist():
    for bench in logic.BENCHES + logic.DUAL_BENCHES:
        for name in (bench.top, *bench.design):
            assert (logic.ROOT / name).is_file(), name
    assert "rtl/lakelight_channel.sv" in logic.DESIGN
    assert "rtl/lakelight_channel.sv" in logic.DUAL_DESIGN
    assert all(bench.design == logic.DUAL_DESIGN for bench in logic.DUAL_BENCHES)


@needs_icarus
@pytest.mark.parametrize("bench", logic.BENCHES + logic.DUAL_BENCHES, ids=lambda bench: bench.name)
def test_benches_compile(bench, tmp_path):
    try:
        files = logic.sources(bench)
    except logic.LogicError as error:
        pytest.skip(str(error))
    assert logic.compile_bench(bench, files, tmp_path).is_file()
