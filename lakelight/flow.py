"""The controller through the stock OpenROAD flow, then timed on its routed result at the slow and the fast corner.

Prints the figures of the bench `flow` as "name = number" and exits non-zero when the flow,
a timing run or the reading of a figure fails.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "lakelight_controller"
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", re.M)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MAIN = [f"setup_slack_{corner}_ns" for corner in CORNERS] + [f"hold_slack_{corner}_ns" for corner in CORNERS]
EXTRA = [f"{check}_slack_{corner}_ns" for check in ("fire", "fire_hold", "recovery", "removal") for corner in CORNERS]
EXTRA += [f"fire_path_{corner}_ns" for corner in CORNERS]


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def route_violations(logs):
    log = logs / "5_2_route.log"
    if not log.exists():
        raise FlowError(f"no detailed-route log {log}")
    counts = ROUTE_VIOLATIONS.findall(log.read_text())
    if not counts:
        raise FlowError(f"{log} gives no violation count")
    return int(counts[-1])


def check_fire_path(netlist):
    """The port fire must be driven by fire_buffer, and fire_buffer by the decision flop."""
    text = netlist.read_text()
    fire = re.search(r"sky130_fd_sc_hd__buf_2\s+fire_buffer\s*\(\s*\.A\(([^)]+)\),\s*\.X\(([^)]+)\)\)", text)
    if not fire or fire.group(2).strip() != "fire":
        raise FlowError("fire_buffer does not drive the port fire in the routed netlist")
    source = re.escape(fire.group(1).strip())
    if not re.search(r"sky130_fd_sc_hd__dfrtn_\d\s+\\?decision_q\S*\s*\([^;]*\.Q\(" + source + r"\)", text):
        raise FlowError("fire_buffer is not driven by the decision flop in the routed netlist")


def decision_path_changed(results, folder):
    """1 when the routed decision path written from this run differs from the one that the benches include."""
    written = folder / "decision_path.spice"
    run([sys.executable, ROOT / "flow/decision_path.py", results, "--out", written], folder / "decision_path.log")
    return int(written.read_text() != (ROOT / "benches/decision_path.spice").read_text())


def time_corner(corner, results, folder):
    env = dict(os.environ, LAKELIGHT_CORNER=corner, LAKELIGHT_RESULTS=str(results), LAKELIGHT_OUT=str(folder))
    log = folder / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-exit", ROOT / "flow/sta.tcl"], log, env)
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("give a work folder or set SIGNOFF_DIR")
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        run([ROOT / "flow/run.sh", folder / "orfs"], folder / "flow.log")
        results = folder / "orfs/results/sky130hd" / DESIGN / "base"
        logs = folder / "orfs/logs/sky130hd" / DESIGN / "base"
        check_fire_path(results / "6_final.v")

        figures = {}
        for corner in CORNERS:
            figures.update(time_corner(corner, results, folder))
        figures["route_violations"] = route_violations(logs)
        figures["decision_path_changed"] = decision_path_changed(results, folder)

        missing = [name for name in MAIN + ["route_violations"] + EXTRA if name not in figures]
        if missing:
            raise FlowError("no figure for " + ", ".join(missing))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in MAIN + ["route_violations", "decision_path_changed"] + EXTRA:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
