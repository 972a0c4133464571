"""A conversion controller through the stock OpenROAD flow, then timed on its routed result at the slow and the fast corner.

Prints the figures of the bench `flow` (or `dual_flow`) as "name = number" and exits non-zero when the flow,
a timing run or the reading of a figure fails.
"""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", re.M)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+\s|[^)\s]+)\s*\)")
MAIN = [f"setup_slack_{corner}_ns" for corner in CORNERS] + [f"hold_slack_{corner}_ns" for corner in CORNERS]


@dataclasses.dataclass(frozen=True)
class Design:
    name: str
    config: str
    channels: dict
    bounded: tuple
    decision_path: str

    @property
    def extra(self):
        checks = list(self.bounded) + [f"{port}_hold" for port in self.bounded] + ["recovery", "removal"]
        names = [f"{check}_slack_{corner}_ns" for check in checks for corner in CORNERS]
        return names + [f"{port}_path_{corner}_ns" for port in self.bounded for corner in CORNERS]


# channels: fire port and the channel instance whose decision flop drives it
DESIGNS = {
    "single": Design("lakelight_controller", "flow/config.mk", {"fire": "channel"}, ("fire",),
                     "benches/decision_path.spice"),
    "dual": Design("lakelight_dual_controller", "flow/config_dual.mk",
                   {"fire_a": "channel_a", "fire_b": "channel_b"}, ("fire_a", "fire_b", "swap"),
                   "benches/dual_decision_path.spice"),
}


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


def plain(name):
    return name.strip().lstrip("\\")


def read_instances(netlist):
    """Kit cell instances of a routed netlist as {name: (cell, {pin: net})}, escaped names unescaped."""
    return {
        plain(name): (cell, {pin: plain(net) for pin, net in CONNECTION.findall(body)})
        for cell, name, body in INSTANCE.findall(netlist.read_text())
    }


def check_fire_path(netlist, channels):
    """Each fire port must be driven by its channel's fire_buffer, and fire_buffer by the channel's decision flop.

    The flow flattens, so a channel's cells are named with its instance as a prefix
    (channel.fire_buffer); a lone channel may also carry bare names.
    """
    instances = read_instances(netlist)
    for port, channel in channels.items():
        prefixes = [f"{channel}."] + ([""] if len(channels) == 1 else [])
        prefix = next((prefix for prefix in prefixes if f"{prefix}fire_buffer" in instances), None)
        if prefix is None:
            raise FlowError(f"no {channel}.fire_buffer in the routed netlist")
        cell, pins = instances[f"{prefix}fire_buffer"]
        if cell != "sky130_fd_sc_hd__buf_2" or pins.get("X") != port:
            raise FlowError(f"{prefix}fire_buffer does not drive the port {port} in the routed netlist")
        source = pins.get("A")
        flops = [name for name, (cell, pins) in instances.items()
                 if re.match(r"sky130_fd_sc_hd__dfrtn_\d", cell) and pins.get("Q") == source]
        if len(flops) != 1 or not flops[0].startswith(f"{prefix}decision_q"):
            raise FlowError(f"{prefix}fire_buffer is not driven by the decision flop in the routed netlist")
        count_buffer = instances.get(f"{prefix}count_buffer")
        if count_buffer is None or count_buffer[1].get("A") != source:
            raise FlowError(f"{prefix}count_buffer is not driven by the decision flop in the routed netlist")


def decision_path_changed(design, key, results, folder):
    """1 when the routed decision path written from this run differs from the one that the benches include."""
    committed = ROOT / design.decision_path
    written = folder / committed.name
    run([sys.executable, ROOT / "flow/decision_path.py", results, "--design", key, "--out", written],
        folder / "decision_path.log")
    return int(not committed.exists() or written.read_text() != committed.read_text())


def time_corner(design, corner, results, folder):
    env = dict(os.environ, LAKELIGHT_CORNER=corner, LAKELIGHT_RESULTS=str(results), LAKELIGHT_OUT=str(folder),
               LAKELIGHT_DESIGN=design.name)
    log = folder / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-exit", ROOT / "flow/sta.tcl"], log, env)
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="single",
                        help="single (lakelight_controller, the default) or dual (lakelight_dual_controller)")
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("give a work folder or set SIGNOFF_DIR")
    design = DESIGNS[arguments.design]
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        run([ROOT / "flow/run.sh", folder / "orfs", ROOT / design.config], folder / "flow.log")
        results = folder / "orfs/results/sky130hd" / design.name / "base"
        logs = folder / "orfs/logs/sky130hd" / design.name / "base"
        check_fire_path(results / "6_final.v", design.channels)

        figures = {}
        for corner in CORNERS:
            figures.update(time_corner(design, corner, results, folder))
        figures["route_violations"] = route_violations(logs)
        figures["decision_path_changed"] = decision_path_changed(design, arguments.design, results, folder)

        missing = [name for name in MAIN + ["route_violations"] + design.extra if name not in figures]
        if missing:
            raise FlowError("no figure for " + ", ".join(missing))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in MAIN + ["route_violations", "decision_path_changed"] + design.extra:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
