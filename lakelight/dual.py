"""Command benches of the dual converter: channel match with mismatch, and the corner runs.

signoff runs `python3 -m lakelight.dual NAME` once for each corner and sample, with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. Every run of a bench starts at once,
one ngspice process each.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .decks import FIRST_RISE, PERIOD, RESET_CYCLES, ROOT, WARMUP_CYCLES, environment, simulate, sources

FIRST = RESET_CYCLES + WARMUP_CYCLES
WINDOW_CYCLES = 128
RATIO_CYCLES = 64
SUPPLY_CYCLES = 10
SIGNALS = ("clk", "da", "db", "outa", "outb", "vref", "supply", "swap", "fireba", "firebb", "dumpa", "dumpb")
# PR1's burst: 100 uA for 12 cycles from cycle 20 of its window, which the recovery leaves by about cycle 54
BURST = (100e-6, 20, 12)
CROSSTALK_CYCLES = 128

DECK = """\
* lakelight dual {name}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/lakelight_dual.spice"
.include "{root}/benches/dual_decision_path.spice"

{sources}vswap swap_source 0 {swap}
rswap swap_source swap_next 50

* photodiode models
ipda ina 0 {ipd_a}
cpda ina 0 1p
rpda ina 0 1g
ipdb inb 0 {ipd_b}
cpdb inb 0 1p
rpdb inb 0 1g

xdut vdd 0 vref ina inb clk swap deca decb da db lakelight_dual
xcontroller vdd 0 clk rst_n deca decb swap_next da db swap dual_decision_path

* settled start: OUT at VREF, SUM at VSS, decisions latched low
.ic v(xdut.out_a)=1.0 v(xdut.out_b)=1.0 v(xdut.sum_a)=0 v(xdut.sum_b)=0 v(deca)=0 v(decb)=0
.save v(clk) v(da) v(db) v(xdut.out_a) v(xdut.out_b) v(vref) i(vsupply) v(swap)
+ v(xdut.fireb_a) v(xdut.fireb_b) v(xdut.dump_a) v(xdut.dump_b)
.options klu
.tran 0.5n {stop} 0 2n

.control
set num_threads=1
run
let supply = -i(vsupply)
wrdata {output} v(clk) v(da) v(db) v(xdut.out_a) v(xdut.out_b) v(vref) supply v(swap)
+ v(xdut.fireb_a) v(xdut.fireb_b) v(xdut.dump_a) v(xdut.dump_b)
.endc
.end
"""


@dataclasses.dataclass
class Run:
    """One dual run: the photocurrent of A in each window, B's, the window length, and swapping."""
    windows_a: list
    ipd_b: float
    swapped: bool = False
    cycles: int = WINDOW_CYCLES
    burst_window: int = None

    @property
    def windows(self):
        return len(self.windows_a)


def edge_time(edge):
    """The time of rising clock edge number `edge`, counted from the first."""
    return FIRST_RISE + edge * PERIOD


def swap_source(run, vdd):
    """The swap flop's D, low, or rising at the falling clock edge before the rising edge that ends the first
    window, so that SWAP moves in the high half that follows, when no packet moves."""
    if not run.swapped:
        return "0"
    start = edge_time(FIRST + run.cycles) - PERIOD / 2
    return f"pwl(0 0 {start:.6g} 0 {start + 1e-9:.6g} {vdd})"


def photodiode_a(run):
    """A's current window by window, stepped at the rising edges that part the windows, with PR1's burst in one window."""
    points = [(0.0, run.windows_a[0])]

    def step(time, current):
        points.append((time, points[-1][1]))
        points.append((time + 1e-9, current))

    for window, current in enumerate(run.windows_a):
        start = FIRST + window * run.cycles
        if window:
            step(edge_time(start), current)
        if window == run.burst_window:
            loud, first, length = BURST
            step(edge_time(start + first), loud)
            step(edge_time(start + first + length), current)
    if len(points) == 1:
        return f"{points[0][1]:.6g}"
    return "pwl(" + " ".join(f"{time:.6g} {current:.6g}" for time, current in points) + ")"


def write_deck(folder, name, run):
    vdd = float(environment("SIGNOFF_VDD"))
    edges = FIRST + run.windows * run.cycles + 1
    output = folder / f"{name}.data"
    output.unlink(missing_ok=True)
    text = DECK.format(
        name=name, root=ROOT, sources=sources(vdd), header=environment("SIGNOFF_HEADER"),
        netlist=environment("SIGNOFF_NETLIST"), ipd_a=photodiode_a(run), ipd_b=f"{run.ipd_b:.6g}",
        swap=swap_source(run, vdd), stop=FIRST_RISE + edges * PERIOD - 50e-9, output=output)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck, output


def channels(output):
    """The run's waveform as one view per channel, with the signal names that lakelight.measure reads."""
    wave = measure.read_wrdata(output, SIGNALS)
    common = {name: wave.signals[name] for name in ("clk", "vref", "supply", "swap")}
    return {channel: measure.Waveform(wave.time, {**common, **{name: wave.signals[name + channel]
                                                               for name in ("d", "out", "fireb", "dump")}})
            for channel in ("a", "b")}


@dataclasses.dataclass
class Result:
    readings: dict
    wrong: int
    supply: float
    cpu: float
    waves: dict


def read(output, run, cpu, vdd):
    """Each channel's reading in each window, by (channel, window), and the mean supply current over the run's windows."""
    views = channels(output)
    readings, wrong = {}, 0
    for channel, wave in views.items():
        for window in range(run.windows):
            first = FIRST + window * run.cycles
            # a railed channel has no reading, which only a row that reads it may miss
            try:
                readings[channel, window] = measure.reading(wave, first, run.cycles, vdd)
            except measure.MeasureError as error:
                readings[channel, window] = error
            wrong += measure.wrong_decisions(wave, first, run.cycles, vdd)
    wave = views["a"]
    edges = measure.rising_edges(wave.time, wave.signals["clk"], vdd / 2)
    start, stop = edges[FIRST], edges[FIRST + run.windows * run.cycles]
    inside = (wave.time >= start) & (wave.time <= stop)
    supply = float(np.trapezoid(wave.signals["supply"][inside], wave.time[inside]) / (stop - start))
    return Result(readings, wrong, supply, cpu, views)


def execute(runs, blocks=()):
    """Every run at once, with the model's block decks given; the results by name."""
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environment("SIGNOFF_VDD"))
    written = {name: write_deck(folder, name, run) for name, run in runs.items()}
    cpu = simulate([*written.values(), *((deck, None) for deck in blocks)])
    return {name: read(written[name][1], run, cpu[written[name][0]], vdd) for name, run in runs.items()}


def packets(result, channel, window):
    value = result.readings[channel, window]
    if isinstance(value, Exception):
        raise measure.MeasureError(f"channel {channel} has no reading in window {window + 1}: {value}")
    return value.packets


def pair(result, photodiode):
    """A photodiode's reading over a swapped pair: its own channel first, then the other."""
    other = {"a": "b", "b": "a"}[photodiode]
    return packets(result, photodiode, 0) + packets(result, other, 1)


def deviation_pct(value, reference):
    return abs(value / reference - 1) * 100


def crosstalk_figures(alone, loud, burst, overload):
    """B's reading in each crosstalk run against its reading with A at 10 nA, in percent."""
    reference = packets(alone, "b", 0)
    loud, burst, overload = (deviation_pct(packets(result, "b", 0), reference) for result in (loud, burst, overload))
    return {"crosstalk_pct": loud, "overload_crosstalk_pct": max(burst, overload), "overload_burst_pct": burst,
            "overload_steady_pct": overload, "packets_b_alone": reference}


def print_fire_timing(results):
    """CLK fall to D, and D settled ahead of the first move of P2, worst over both channels of the runs given."""
    vdd = float(environment("SIGNOFF_VDD"))
    delays, margins = [], []
    for result in results:
        for wave in result.waves.values():
            delays.append(measure.clock_fall_to_d(wave, vdd).max())
            margins.append(measure.p2_margins(wave, vdd).min())
    print(f"clk_fall_to_d_ns = {max(delays) * 1e9:.4g}")
    print(f"p2_margin_ns = {min(margins) * 1e9:.4g}")


def print_cpu(results):
    for name, result in results.items():
        print(f"cpu_minutes_{name} = {result.cpu / 60:.4g}")


def match():
    """Both photodiodes at 4 uA over two windows, swapped in the second: channel match and swap match."""
    results = execute({"match": Run([4e-6, 4e-6], 4e-6, swapped=True)})
    result = results["match"]
    print(f"channel_match_pct = {deviation_pct(packets(result, 'a', 0), packets(result, 'b', 0)):.6g}")
    print(f"swap_match_pct = {deviation_pct(pair(result, 'a'), pair(result, 'b')):.6g}")
    print(f"packets_a_window_1 = {packets(result, 'a', 0):.6g}")
    print(f"packets_b_window_1 = {packets(result, 'b', 0):.6g}")
    print(f"packets_a_pair = {pair(result, 'a'):.6g}")
    print(f"packets_b_pair = {pair(result, 'b'):.6g}")
    print(f"wrong_decisions = {result.wrong}")
    print_cpu(results)


def corners():
    """The 8:1 ratio through a swapped pair, crosstalk into B at 1 uA, and the supply with both channels at 8 uA.

    B converts 1 uA in each crosstalk run, over the same window, and A at 10 nA, the bottom of its range, stands
    for B alone. Separate runs with the same B keep ngspice's own error, about 100 uV on OUT at the default
    tolerance, out of the comparison, where windows in sequence in one run carried it into B's reading. The
    window is 128 cycles, about 9.5 packets of B, because a decision that moves by one cycle between two runs
    shifts a reading by the spread of single packets' OUT steps about their mean.
    """
    runs = {
        "ratio": Run([8e-6, 8e-6], 1e-6, swapped=True, cycles=RATIO_CYCLES),
        "alone": Run([10e-9], 1e-6, cycles=CROSSTALK_CYCLES),
        "loud": Run([10e-6], 1e-6, cycles=CROSSTALK_CYCLES),
        "burst": Run([1e-6], 1e-6, cycles=CROSSTALK_CYCLES, burst_window=0),
        "overload": Run([15e-6], 1e-6, cycles=CROSSTALK_CYCLES),
        "supply": Run([8e-6], 8e-6, cycles=SUPPLY_CYCLES),
    }
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    blocks, loads = model.block_decks(folder)
    results = execute(runs, blocks.values())
    ratio = pair(results["ratio"], "a") / pair(results["ratio"], "b")
    print(f"dual_ratio_error_pct = {abs(ratio / 8 - 1) * 100:.6g}")
    print(f"dual_ratio_8_to_1 = {ratio:.6g}")

    # the two-channel model over the same pair; without mismatch both channels take this corner's block runs
    values = model.finished_parameters(folder, blocks, loads)
    model.print_parameters(values)
    program = model.compile_model(folder, values, dual=values)
    readings = model.run_dual_model(program, 8e-6, 1e-6, RATIO_CYCLES, swapped=True)
    model_ratio = ((readings["a", 0].packets + readings["b", 1].packets)
                   / (readings["b", 0].packets + readings["a", 1].packets))
    print(f"dual_model_ratio_8_to_1 = {model_ratio:.6g}")
    print(f"dual_model_diff_pct = {abs(model_ratio / ratio - 1) * 100:.6g}")
    print(f"dual_model_error_diff_points = {abs(model_ratio - ratio) / 8 * 100:.6g}")
    for name, value in crosstalk_figures(*(results[name] for name in ("alone", "loud", "burst", "overload"))).items():
        print(f"{name} = {value:.6g}")
    print_fire_timing([results["ratio"], results["supply"]])
    print(f"supply_ua = {results['supply'].supply * 1e6:.6g}")
    print(f"wrong_decisions = {sum(result.wrong for result in results.values())}")
    print_cpu(results)

    # every planted fault copies the build, so only the ratio run's waveform, which make plots reads, is kept
    for name in runs:
        if name != "ratio":
            (folder / f"{name}.data").unlink()


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("match", "corners"))
    arguments = parser.parse_args()
    try:
        {"match": match, "corners": corners}[arguments.bench]()
    except measure.MeasureError as error:
        sys.exit(f"dual {arguments.bench}: {error}")


if __name__ == "__main__":
    main()
