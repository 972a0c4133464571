"""Writing and running the ngspice decks that the command benches and the model's block runs share."""

import fcntl
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 200e-9
FIRST_RISE = 100e-9
RESET_CYCLES = 2
WARMUP_CYCLES = 26
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
MEASURED_AT = re.compile(r"\s+at=\s*\S+$")
SOURCES = """\
* supply, reference and clock sources
vsupply supply_source 0 {supply}
rsupply supply_source vdd 1
vreference reference_source 0 1.0
rreference reference_source vref 10
creference vref 0 100n
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 1n 1n 99n 200n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {reset_end} 0 {reset_rise} {vdd})
rreset reset_source rst_n 50
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{name} is not set: this bench runs under signoff (signoff sim signoff/lakelight.toml BENCH)")
    return value


def sources(vdd, supply=None):
    """The whole-circuit benches' supply, reference, clock and reset sources, with the supply given or at vdd."""
    return SOURCES.format(vdd=vdd, supply=supply or vdd, clock_delay=FIRST_RISE - 0.5e-9,
                          reset_end=FIRST_RISE + RESET_CYCLES * PERIOD - 1e-9,
                          reset_rise=FIRST_RISE + RESET_CYCLES * PERIOD)


def corner_supply(deck):
    """The deck with its own supply parameter set to the corner's, since a later .param overrides the header's."""
    line = ".param vdd=1.8\n"
    if deck.count(line) != 1:
        raise measure.MeasureError("the deck has no single '.param vdd=1.8' line to set to the corner's supply")
    return deck.replace(line, f".param vdd={environment('SIGNOFF_VDD')}\n")


def free_slot():
    """One of as many slot files as the machine has cores, locked, or None when every slot is taken.

    Every bench of a configuration starts its runs at once, and with more ngspice processes than cores
    each run took half as much CPU again, so all of them share these slots.
    """
    folder = Path(tempfile.gettempdir()) / "lakelight-ngspice-slots"
    folder.mkdir(exist_ok=True)
    for index in range(os.cpu_count() or 1):
        handle = open(folder / str(index), "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


def simulate(runs):
    """Run every deck's ngspice, each as a slot comes free, and wait for all. Returns each deck's CPU seconds."""
    waiting = [deck for deck, _ in runs]
    started, cpu, failed = {}, {}, []
    while waiting or started:
        while waiting:
            slot = free_slot()
            if slot is None:
                break
            deck = waiting.pop(0)
            log = deck.with_suffix(".log").open("w")
            # The Popen object is kept, because subprocess reaps the children of dropped ones
            # whenever it starts another, and wait4 would then lose them.
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                       stderr=subprocess.STDOUT)
            started[process.pid] = (deck, slot, process)
        if not started:
            time.sleep(0.2)
            continue
        pid, status, usage = os.wait4(-1, os.WNOHANG if waiting else 0)
        if pid == 0:
            time.sleep(0.2)
            continue
        deck, slot, process = started.pop(pid, (None, None, None))
        if deck is None:
            continue
        process.returncode = os.waitstatus_to_exitcode(status)
        slot.close()
        cpu[deck] = usage.ru_utime + usage.ru_stime
        if not os.WIFEXITED(status) or os.WEXITSTATUS(status):
            failed.append(deck)
    if failed:
        sys.exit(f"ngspice failed on {', '.join(map(str, failed))}; see the .log beside each deck")
    return cpu


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_value(word):
    """A SPICE number such as 1.5f, 2e-15 or 3.2fF, in SI units."""
    body = word.lower()
    if body.endswith("ff"):
        body = body[:-1]
    try:
        return float(body)
    except ValueError:
        pass
    if body and body[-1] in UNITS:
        try:
            return float(body[:-1]) * UNITS[body[-1]]
        except ValueError:
            pass
    raise measure.MeasureError(f"{word!r} is not a capacitance")


def subcircuit(text, name):
    """The element lines of one subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            if words[0] == "+" and lines:
                lines[-1] += " " + " ".join(words[1:])
            else:
                lines.append(line.strip())
    if not lines:
        raise measure.MeasureError(f"the netlist has no subcircuit {name}")
    return lines


def core_parasitics(text):
    """Wiring capacitance on SUM (port IN), on OUT, between the two and on plate A, from the core's extracted netlist.

    Plate A's coupling to OUT counts in the load on OUT, and once more on its own under plate_out.

    Returns None for a schematic core, which carries no wiring capacitance.
    """
    loads = {"sum": 0.0, "out": 0.0, "sum_out": 0.0, "plate": 0.0, "plate_out": 0.0}
    found = False
    for line in subcircuit(text, "lakelight_core"):
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        found = True
        nets, value = {words[1], words[2]}, spice_value(words[3])
        if nets == {"IN", "OUT"}:
            loads["sum_out"] += value
        elif "IN" in nets:
            loads["sum"] += value
        elif "OUT" in nets:
            loads["out"] += value
            if any(net.lower().endswith("plate_a") for net in nets):
                loads["plate_out"] += value
        elif any(net.lower().endswith("plate_a") for net in nets):
            loads["plate"] += value
    return loads if found else None


def loop_deck(folder):
    """The loop deck on a copy of the core that carries the core's own wiring capacitance at SUM, OUT and plate A."""
    netlist = Path(environment("SIGNOFF_NETLIST"))
    loads = core_parasitics(netlist.read_text())
    extracted = loads is not None
    if not extracted:
        loads = {"sum": 10e-15, "out": 20e-15, "sum_out": 0.0, "plate": 10e-15, "plate_out": 0.0}

    dac = (ROOT / "spice/lakelight_dac.spice").read_text()
    if ".subckt lakelight_dac " not in dac:
        raise measure.MeasureError("spice/lakelight_dac.spice has no subcircuit lakelight_dac")
    dac = dac.replace(".subckt lakelight_dac ", ".subckt lakelight_dac_open ")
    dac = dac.replace("\n.ends", f"\ncplate plate_a VSS {loads['plate']:.6g}\n.ends")
    (folder / "open_dac.spice").write_text(dac)

    deck = (ROOT / "benches/loop.sp").read_text()
    estimate = ".param sum_load=10f out_load=20f sum_out_load=0"
    if estimate not in deck:
        raise measure.MeasureError("benches/loop.sp has no line for the loads of its open copy")
    deck = deck.replace(estimate, f".param sum_load={loads['sum']:.6g} out_load={loads['out']:.6g} sum_out_load={loads['sum_out']:.6g}")
    deck = corner_supply(deck)
    title, body = deck.split("\n", 1)
    includes = [environment("SIGNOFF_HEADER"), str(netlist), folder / "open_dac.spice",
                ROOT / "spice/lakelight_ota.spice", ROOT / "spice/lakelight_core.spice"]
    path = folder / "loop.sp"
    path.write_text(title + "\n" + "".join(f'.include "{include}"\n' for include in includes) + body)
    return path, loads, extracted


def figures_from_text(text):
    """Every 'name = number' line of a log, in order, with the 'at= x' that ngspice adds to a found extreme dropped."""
    matches = [FIGURE.match(MEASURED_AT.sub("", line.strip())) for line in text.splitlines()]
    return [(match.group(1), float(match.group(2))) for match in matches if match]


def figures(log):
    return figures_from_text(Path(log).read_text())
