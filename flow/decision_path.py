"""Write the routed decision path of the controller as a SPICE subcircuit for the whole-circuit benches.

    python3 flow/decision_path.py RESULTS [--out benches/decision_path.spice]

RESULTS is the flow's results folder (6_final.v and 6_final.spef).
"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = KIT / "spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

# route from the fire port to the D pin of lakelight_phases, as in the SDC's load on fire
ROUTE_F = 14e-15

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+\s|[^)\s]+)\s*\)")


class PathError(Exception):
    pass


def plain(name):
    return name.strip().lstrip("\\").replace("\\", "")


def read_netlist(path):
    """Instances as {name: (cell, {pin: net})}, and the port names."""
    text = path.read_text()
    header = text[: text.index(");")]
    ports = {plain(word) for word in re.findall(r"[\\\w\[\]$.]+", header.split("(", 1)[1])}
    instances = {}
    for cell, name, body in INSTANCE.findall(text):
        instances[plain(name)] = (cell, {pin: plain(net) for pin, net in CONNECTION.findall(body)})
    return instances, ports


def read_liberty(cells):
    """Pin directions and input capacitances (pF) of the named cells, from the typical library."""
    text = LIBERTY.read_text()
    pins = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise PathError(f"{cell} is not in {LIBERTY}")
        end = text.find("\n    cell (", start + 1)
        block = text[start:end if end > 0 else len(text)]
        pins[cell] = {}
        for match in re.finditer(r'\n\s*pin \("(\w+)"\) \{', block):
            body = block[match.end():match.end() + 4000]
            direction = re.search(r"direction\s*:\s*\"?(\w+)", body).group(1)
            capacitance = re.search(r"\n\s*capacitance\s*:\s*([0-9.eE+-]+)", body)
            pins[cell][match.group(1)] = (direction, float(capacitance.group(1)) if capacitance else 0.0)
    return pins


def read_spef(path):
    """Total wiring capacitance (F) of each net."""
    text = path.read_text()
    unit = re.search(r"\*C_UNIT\s+([0-9.]+)\s+(\w+)", text)
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15}[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text.split("*NAME_MAP", 1)[1].split("*PORTS", 1)[0], re.M))
    totals = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+([0-9.eE+-]+)", text, re.M):
        totals[plain(names.get(key, key))] = float(value) * scale
    return totals


def pin_orders():
    orders = {}
    for match in re.finditer(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)\s+(.*)$", CELLS.read_text(), re.M | re.I):
        orders[match.group(1)] = match.group(2).split()
    return orders


class Design:
    def __init__(self, results):
        self.instances, self.ports = read_netlist(results / "6_final.v")
        self.wires = read_spef(results / "6_final.spef")
        self.pins = read_liberty({cell for cell, _ in self.instances.values()})
        self.drivers = {}
        self.sinks = {}
        for name, (cell, connections) in self.instances.items():
            for pin, net in connections.items():
                direction = self.pins[cell][pin][0]
                if direction == "output":
                    self.drivers[net] = (name, pin)
                elif direction == "input":
                    self.sinks.setdefault(net, []).append((name, pin))

    def driver(self, net):
        if net in self.drivers:
            return self.drivers[net]
        if net in self.ports:
            return None
        raise PathError(f"net {net} has no driver")

    def chain(self, net):
        """Single-input cells back from net, to a port or to the first cell with more inputs.

        Returns the cells (nearest first) and the net where the chain starts.
        """
        cells = []
        while True:
            source = self.driver(net)
            if source is None:
                return cells, net
            name, _ = source
            cell, connections = self.instances[name]
            inputs = [pin for pin in connections if self.pins[cell][pin][0] == "input"]
            if len(inputs) != 1:
                return cells, net
            cells.append(name)
            net = connections[inputs[0]]

    def capacitance(self, net, placed):
        """Wire capacitance of net plus the input pins on it of cells that are not placed in the subcircuit."""
        if net not in self.wires:
            raise PathError(f"net {net} has no extracted capacitance")
        total = self.wires[net]
        for name, pin in self.sinks.get(net, []):
            if name not in placed:
                cell = self.instances[name][0]
                total += self.pins[cell][pin][1] * 1e-12
        return total


def node(net):
    return re.sub(r"\W", "_", net)


def inverting(cell):
    return re.match(r"sky130_fd_sc_hd__(clk)?inv", cell) is not None


def build(results):
    design = Design(results)
    instances = design.instances

    fire_buffer = instances.get("fire_buffer")
    count_buffer = instances.get("count_buffer")
    if fire_buffer is None or count_buffer is None:
        raise PathError("fire_buffer or count_buffer is missing from the routed netlist")
    if fire_buffer[1]["X"] != "fire":
        raise PathError("fire_buffer does not drive fire")
    decision = fire_buffer[1]["A"]
    flop_name, flop_pin = design.driver(decision)
    flop_cell, flop = instances[flop_name]
    if flop_pin != "Q" or not flop_cell.startswith("sky130_fd_sc_hd__dfrtn"):
        raise PathError(f"fire_buffer is driven by {flop_name}/{flop_pin}, not by a dfrtn flop")

    clock_cells, clock_start = design.chain(flop["CLK_N"])
    if clock_start != "clk":
        raise PathError(f"the decision flop's clock leads back to {clock_start}, not to the port clk")
    if sum(inverting(instances[name][0]) for name in clock_cells) % 2:
        raise PathError("the clock path to the decision flop inverts")
    data_cells, data_start = design.chain(flop["D"])
    if data_start != "decision":
        raise PathError(f"the decision flop's D leads back to {data_start}, not to the port decision")
    reset_cells, reset_start = design.chain(flop["RESET_B"])
    if sum(inverting(instances[name][0]) for name in reset_cells) % 2:
        raise PathError("the reset path to the decision flop inverts")

    placed = set(clock_cells + data_cells + reset_cells + [flop_name, "fire_buffer", "count_buffer"])
    nets = {"clk": "CLK", "decision": "DEC", reset_start: "RST_N", "fire": "D", decision: "fire"}
    for name in placed:
        for pin, net in instances[name][1].items():
            if pin in SUPPLIES:
                continue
            nets.setdefault(net, node(net))

    orders = pin_orders()
    lines = [
        "* generated by flow/decision_path.py from the routed controller (6_final.v, 6_final.spef); do not edit",
        "* each net carries its extracted wiring and the input pins of the cells left out, lumped",
        "* RST_N stands for the reset synchroniser's output, which the benches release at a rising edge",
        ".subckt decision_path VDD VSS CLK RST_N DEC D",
    ]

    def instance(name):
        cell, connections = instances[name]
        pins = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in connections:
                pins.append(nets[connections[pin]])
            else:
                raise PathError(f"{name} ({cell}) has no connection on {pin}")
        return f"x{node(name)} {' '.join(pins)} {cell}"

    for group in (list(reversed(clock_cells)), list(reversed(data_cells)), list(reversed(reset_cells)),
                  [flop_name, "fire_buffer", "count_buffer"]):
        lines += [instance(name) for name in group]

    for net, spice in sorted(nets.items(), key=lambda item: item[1]):
        value = design.capacitance(net, placed)
        if net == "fire":
            value += ROUTE_F
        lines.append(f"c{spice.lower()} {spice} VSS {value * 1e15:.3f}f")
    lines.append(".ends")

    cells = sorted({instances[name][0] for name in placed})
    return "\n".join(lines) + "\n", cells, {
        "flop": flop_name, "clock": list(reversed(clock_cells)), "data": list(reversed(data_cells)),
        "reset": list(reversed(reset_cells)), "reset_start": reset_start,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("results", type=Path)
    parser.add_argument("--out", type=Path, default=Path("benches/decision_path.spice"))
    arguments = parser.parse_args()
    try:
        text, cells, path = build(arguments.results)
    except (PathError, OSError, KeyError) as error:
        print(f"decision_path: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"clock: clk -> {' -> '.join(path['clock'])} -> {path['flop']}")
    print(f"data: decision -> {' -> '.join(path['data']) or '(direct)'} -> {path['flop']}")
    print(f"reset: {path['reset_start']} (as RST_N) -> {' -> '.join(path['reset']) or '(direct)'} -> {path['flop']}")
    print("cells: " + " ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
