"""Controller benches in Icarus, single or dual: the self-checking bench around the model, and the reset test."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\d+)$")
DESIGN = ("rtl/lakelight_controller.sv", "rtl/lakelight_channel.sv", "model/lakelight_model.sv")
DUAL_DESIGN = (
    "rtl/lakelight_dual_controller.sv",
    "rtl/lakelight_channel.sv",
    "model/lakelight_model.sv",
    "model/lakelight_dual_model.sv",
)
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


class LogicError(Exception):
    pass


@dataclasses.dataclass
class Bench:
    name: str
    top: str
    tally: str
    result: str
    design: tuple = DESIGN


BENCHES = (
    Bench("logic", "benches/logic_tb.sv", tally="checks", result="failures"),
    Bench("reset", "benches/reset_tb.sv", tally="checkpoints", result="unknown_outputs"),
)

DUAL_BENCHES = (
    Bench("dual_logic", "benches/dual_logic_tb.sv", tally="checks", result="failures", design=DUAL_DESIGN),
    Bench("dual_reset", "benches/dual_reset_tb.sv", tally="checkpoints", result="unknown_outputs", design=DUAL_DESIGN),
)


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"no cell models at {path}")
    return paths


def sources(bench):
    return [ROOT / bench.top] + [ROOT / name for name in bench.design] + cell_models()


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    return figures


def compile_bench(bench, files, folder):
    """Compile one bench, and return the program for vvp."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{bench.name}.vvp"
    compile_log = folder / f"{bench.name}.compile.log"

    with compile_log.open("w") as stream:
        command = ["iverilog", "-g2012", *DEFINES, "-I", str(ROOT / "benches"), "-o", str(program), *map(str, files)]
        if subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode:
            raise LogicError(f"{bench.name}: iverilog failed; see {compile_log}")
    return program


def simulate(bench, files, folder):
    """Compile and run one bench, and return the figures that it printed."""
    program = compile_bench(bench, files, folder)
    run_log = folder / f"{bench.name}.log"

    with run_log.open("w") as stream:
        if subprocess.run(["vvp", "-n", str(program)], stdout=stream, stderr=subprocess.STDOUT).returncode:
            raise LogicError(f"{bench.name}: vvp failed; see {run_log}")

    figures = read_figures(run_log.read_text())
    for name in (bench.tally, bench.result):
        if name not in figures:
            raise LogicError(f"{bench.name}: the run printed no {name}; see {run_log}")
    if figures[bench.tally] == 0:
        raise LogicError(f"{bench.name}: the run made no checks; see {run_log}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="folder for the logs (default: $SIGNOFF_DIR)")
    parser.add_argument("--dual", action="store_true",
                        help="run the dual controller's bench and reset test in place of the single controller's")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic: give a folder, or run under signoff with SIGNOFF_DIR set")

    try:
        for bench in DUAL_BENCHES if arguments.dual else BENCHES:
            figures = simulate(bench, sources(bench), Path(folder))
            print(f"{bench.tally} = {figures[bench.tally]}")
            print(f"{bench.result} = {figures[bench.result]}")
    except LogicError as error:
        sys.exit(f"logic: {error}")


if __name__ == "__main__":
    main()
