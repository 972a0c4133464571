"""Write the routed decision path of a controller as a SPICE subcircuit for the whole-circuit benches.

    python3 flow/decision_path.py RESULTS [--design single|dual] [--out FILE]

RESULTS is the flow's results folder (6_final.v and 6_final.spef). The single controller's path goes
to benches/decision_path.spice and the dual controller's to benches/dual_decision_path.spice.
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

# route from a fire port to the D pin of lakelight_phases, as in the SDC's load on fire
ROUTE_F = 14e-15

# channel instance, fire port, decision port, and the subcircuit's nodes for fire, decision and the flop output
SINGLE_CHANNELS = [("channel", "fire", "decision", "D", "DEC", "fire")]
DUAL_CHANNELS = [
    ("channel_a", "fire_a", "decision_a", "DA", "DECA", "fire_a"),
    ("channel_b", "fire_b", "decision_b", "DB", "DECB", "fire_b"),
]
DESIGNS = {
    "single": ("lakelight_controller", Path("benches/decision_path.spice")),
    "dual": ("lakelight_dual_controller", Path("benches/dual_decision_path.spice")),
}

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+\s|[^)\s]+)\s*\)")


class PathError(Exception):
    pass


def plain(name):
    return name.strip().lstrip("\\").replace("\\", "")


def read_netlist(path):
    """Instances as {name: (cell, {pin: net})}, the port names and the module name."""
    text = path.read_text()
    header = text[: text.index(");")]
    module, port_list = header.split("(", 1)
    ports = {plain(word) for word in re.findall(r"[\\\w\[\]$.]+", port_list)}
    instances = {}
    for cell, name, body in INSTANCE.findall(text):
        instances[plain(name)] = (cell, {pin: plain(net) for pin, net in CONNECTION.findall(body)})
    return instances, ports, module.split()[-1]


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
        self.instances, self.ports, self.module = read_netlist(results / "6_final.v")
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


def flop_clock(connections):
    return "CLK_N" if "CLK_N" in connections else "CLK"


def check_polarity(design, cells, what):
    if sum(inverting(design.instances[name][0]) for name in cells) % 2:
        raise PathError(f"the {what} inverts")


def merged(*chains):
    cells = []
    for chain in chains:
        cells += [name for name in chain if name not in cells]
    return cells


def trace_flop(design, flop_name):
    """The clock and reset chains of a flop, each listed from its start, and the net where the reset chain starts."""
    connections = design.instances[flop_name][1]
    clock_cells, clock_start = design.chain(connections[flop_clock(connections)])
    if clock_start != "clk":
        raise PathError(f"the clock of {flop_name} leads back to {clock_start}, not to the port clk")
    check_polarity(design, clock_cells, f"clock path to {flop_name}")
    reset_cells, reset_start = design.chain(connections["RESET_B"])
    check_polarity(design, reset_cells, f"reset path to {flop_name}")
    return list(reversed(clock_cells)), list(reversed(reset_cells)), reset_start


def find_channel(design, instance, port, decision_port, lone):
    """A channel's decision flop, fire_buffer and count_buffer, and its data chain from the decision port.

    The flow flattens, so the cells are named with the channel's instance as a prefix
    (channel.fire_buffer); a lone channel may also carry bare names.
    """
    instances = design.instances
    prefixes = [f"{instance}."] + ([""] if lone else [])
    prefix = next((prefix for prefix in prefixes if f"{prefix}fire_buffer" in instances), None)
    if prefix is None or f"{prefix}count_buffer" not in instances:
        raise PathError(f"{instance}.fire_buffer or {instance}.count_buffer is missing from the routed netlist")
    fire_buffer = f"{prefix}fire_buffer"
    count_buffer = f"{prefix}count_buffer"
    if instances[fire_buffer][1]["X"] != port:
        raise PathError(f"{fire_buffer} does not drive {port}")
    decision = instances[fire_buffer][1]["A"]
    if instances[count_buffer][1]["A"] != decision:
        raise PathError(f"{count_buffer} and {fire_buffer} are not on the same net")
    source = design.driver(decision)
    if source is None:
        raise PathError(f"{fire_buffer} is driven from a port")
    flop_name, flop_pin = source
    if flop_pin != "Q" or not instances[flop_name][0].startswith("sky130_fd_sc_hd__dfrtn"):
        raise PathError(f"{fire_buffer} is driven by {flop_name}/{flop_pin}, not by a dfrtn flop")
    data_cells, data_start = design.chain(instances[flop_name][1]["D"])
    if data_start != decision_port:
        raise PathError(f"the D of {flop_name} leads back to {data_start}, not to the port {decision_port}")
    check_polarity(design, data_cells, f"data path to {flop_name}")
    return {
        "flop": flop_name, "fire_buffer": fire_buffer, "count_buffer": count_buffer,
        "decision": decision, "data": list(reversed(data_cells)),
    }


def find_swap(design):
    """The swap flop, the chain from it to the port swap, and the chain into its D from the window logic."""
    output_cells, swap_q = design.chain("swap")
    source = design.driver(swap_q)
    if source is None:
        raise PathError("the port swap is not driven by a flop")
    flop_name, flop_pin = source
    cell, connections = design.instances[flop_name]
    if flop_pin != "Q" or not cell.startswith("sky130_fd_sc_hd__dfrtp"):
        raise PathError(f"the port swap is driven by {flop_name}/{flop_pin}, not by a dfrtp flop")
    check_polarity(design, output_cells, "path from the swap flop to swap")
    data_cells, swap_next = design.chain(connections["D"])
    if swap_next in design.ports:
        raise PathError(f"the D of {flop_name} leads back to the port {swap_next}")
    check_polarity(design, data_cells, f"data path to {flop_name}")
    return {
        "flop": flop_name, "next": swap_next, "data": list(reversed(data_cells)),
        "output": list(reversed(output_cells)),
    }


def subcircuit(design, header, groups, nets, routed):
    """The subcircuit's text: header lines, the instances group by group, then one capacitor a net."""
    instances = design.instances
    placed = {name for group in groups for name in group}
    for name in placed:
        for pin, net in instances[name][1].items():
            if pin not in SUPPLIES:
                nets.setdefault(net, node(net))
    spice = [name.lower() for name in nets.values()]
    clashes = sorted({name for name in spice if spice.count(name) > 1})
    if clashes:
        raise PathError("nets share a SPICE node: " + ", ".join(clashes))

    orders = pin_orders()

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

    lines = list(header)
    for group in groups:
        lines += [instance(name) for name in group]
    for net, name in sorted(nets.items(), key=lambda item: item[1]):
        value = design.capacitance(net, placed)
        if net in routed:
            value += ROUTE_F
        lines.append(f"c{name.lower()} {name} VSS {value * 1e15:.3f}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n", sorted({instances[name][0] for name in placed})


def build_single(design):
    (instance, port, decision_port, out, dec, fire), = SINGLE_CHANNELS
    channel = find_channel(design, instance, port, decision_port, lone=True)
    flop = channel["flop"]
    clock, reset, reset_start = trace_flop(design, flop)

    nets = {"clk": "CLK", decision_port: dec, reset_start: "RST_N", port: out, channel["decision"]: fire}
    header = [
        "* generated by flow/decision_path.py from the routed controller (6_final.v, 6_final.spef); do not edit",
        "* each net carries its extracted wiring and the input pins of the cells left out, lumped",
        "* RST_N stands for the reset synchroniser's output, which the benches release at a rising edge",
        f".subckt decision_path VDD VSS CLK RST_N {dec} {out}",
    ]
    groups = [clock, channel["data"], reset, [flop, channel["fire_buffer"], channel["count_buffer"]]]
    text, cells = subcircuit(design, header, groups, nets, {port})
    report = [
        f"clock: clk -> {' -> '.join(clock)} -> {flop}",
        f"data: {decision_port} -> {' -> '.join(channel['data']) or '(direct)'} -> {flop}",
        f"reset: {reset_start} (as RST_N) -> {' -> '.join(reset) or '(direct)'} -> {flop}",
    ]
    return text, cells, report


def build_dual(design):
    channels = [(find_channel(design, instance, port, decision_port, lone=False), port, decision_port, out, dec, fire)
                for instance, port, decision_port, out, dec, fire in DUAL_CHANNELS]
    swap = find_swap(design)
    flops = [channel["flop"] for channel, *_ in channels] + [swap["flop"]]
    traces = [trace_flop(design, flop) for flop in flops]
    reset_starts = {reset_start for _, _, reset_start in traces}
    if len(reset_starts) != 1:
        raise PathError("the decision flops and the swap flop are reset from different nets: "
                        + ", ".join(sorted(reset_starts)))
    reset_start, = reset_starts

    nets = {"clk": "CLK", reset_start: "RST_N", "swap": "SWAP", swap["next"]: "SWAP_NEXT"}
    for channel, port, decision_port, out, dec, fire in channels:
        nets.update({decision_port: dec, port: out, channel["decision"]: fire})
    header = [
        "* generated by flow/decision_path.py from the routed dual controller (6_final.v, 6_final.spef); do not edit",
        "* each net carries its extracted wiring and the input pins of the cells left out, lumped",
        "* SWAP_NEXT stands for the window logic at the swap flop's D, which the benches drive at a window's boundary",
        "* RST_N stands for the reset synchroniser's output, which the benches release at a rising edge;",
        "* the swap flop takes that edge too, so SWAP_NEXT must be low then",
        "* DA and DB carry the route to the D pin of lakelight_phases, SWAP only the controller's own wiring",
        ".subckt dual_decision_path VDD VSS CLK RST_N DECA DECB SWAP_NEXT DA DB SWAP",
    ]
    groups = [merged(*(clock for clock, _, _ in traces))]
    groups += [channel["data"] for channel, *_ in channels]
    groups.append(merged(*(reset for _, reset, _ in traces)))
    groups += [[channel["flop"], channel["fire_buffer"], channel["count_buffer"]] for channel, *_ in channels]
    groups += [swap["data"], [swap["flop"]], swap["output"]]
    text, cells = subcircuit(design, header, groups, nets, {port for _, port, *_ in channels})

    report = [f"clock: clk -> {' -> '.join(clock)} -> {flop}" for flop, (clock, _, _) in zip(flops, traces)]
    report += [f"data: {decision_port} -> {' -> '.join(channel['data']) or '(direct)'} -> {channel['flop']}"
               for channel, _, decision_port, *_ in channels]
    report.append(f"data: {swap['next']} (as SWAP_NEXT) -> {' -> '.join(swap['data']) or '(direct)'} -> {swap['flop']}")
    report.append(f"output: {swap['flop']} -> {' -> '.join(swap['output']) or '(direct)'} -> swap")
    report += [f"reset: {reset_start} (as RST_N) -> {' -> '.join(reset) or '(direct)'} -> {flop}"
               for flop, (_, reset, _) in zip(flops, traces)]
    return text, cells, report


def build(results, design_key="single"):
    module, _ = DESIGNS[design_key]
    design = Design(results)
    if design.module != module:
        raise PathError(f"{results / '6_final.v'} holds {design.module}, not {module}")
    return (build_dual if design_key == "dual" else build_single)(design)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("results", type=Path)
    parser.add_argument("--design", choices=sorted(DESIGNS), default="single")
    parser.add_argument("--out", type=Path, help="default: benches/decision_path.spice, or benches/dual_decision_path.spice")
    arguments = parser.parse_args()
    out = arguments.out or DESIGNS[arguments.design][1]
    try:
        text, cells, report = build(arguments.results, arguments.design)
    except (PathError, OSError, KeyError) as error:
        print(f"decision_path: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    for line in report:
        print(line)
    print("cells: " + " ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
