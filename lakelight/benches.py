"""Command benches: the whole-circuit ratio and offset runs, and the loop of the core.

signoff runs `python3 -m lakelight.benches NAME` once for each corner and sample,
with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The runs of one bench
go in parallel, one ngspice process each.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .decks import (FIRST_RISE, PERIOD, RESET_CYCLES, ROOT, WARMUP_CYCLES, environment, figures, loop_deck,
                    simulate, sources)

LINEARITY_POINTS = 25
LINEARITY_CYCLES = 65536
SIGNALS = ("clk", "d", "out", "sum", "vref", "supply", "fireb", "dump")
MACRO_CYCLES = 30

DECK = """\
* lakelight {name}: {ipd_na:g} nA for {cycles} cycles
.include "{header}"
.include "{netlist}"
.include "{root}/spice/lakelight.spice"
.include "{root}/benches/{decision_path}.spice"

{sources}
* photodiode model
ipd in 0 {ipd}
cpd in 0 1p
rpd in 0 1g

xdut vdd 0 vref in clk dec d lakelight
xcontroller vdd 0 clk rst_n dec d decision_path

* settled start: OUT at VREF, SUM at VSS, decision latched low
.ic v(xdut.out)=1.0 v(in)=0 v(dec)=0
.save v(clk) v(d) v(xdut.out) v(in) v(vref) i(vsupply) v(xdut.fireb) v(xdut.dump)
* klu: about a fifth faster than the default solver on this circuit
.options klu
* steps of up to 2 ns between the clock's edges, where nothing switches
.tran 0.5n {stop} 0 2n

.control
set num_threads=1
run
let supply = -i(vsupply)
wrdata {output} v(clk) v(d) v(xdut.out) v(in) v(vref) supply v(xdut.fireb) v(xdut.dump)
.endc
.end
"""


def write_deck(folder, name, ipd, cycles, supply=None, decision_path="decision_path", source=None):
    """A deck of one run, and the wrdata file that it will write."""
    vdd = float(environment("SIGNOFF_VDD"))
    edges = RESET_CYCLES + WARMUP_CYCLES + cycles + 1
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.data"
    output.unlink(missing_ok=True)
    text = DECK.format(
        name=name, ipd=source or ipd, ipd_na=ipd * 1e9, cycles=cycles, root=ROOT, sources=sources(vdd, supply),
        decision_path=decision_path, header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
        stop=FIRST_RISE + edges * PERIOD - 50e-9, output=output)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck, output


def read_run(output, cycles):
    vdd = float(environment("SIGNOFF_VDD"))
    wave = measure.read_wrdata(output, SIGNALS)
    value = measure.reading(wave, RESET_CYCLES + WARMUP_CYCLES, cycles, vdd)
    wrong = measure.wrong_decisions(wave, RESET_CYCLES + WARMUP_CYCLES, cycles, vdd)
    return wave, value, wrong


def window(wave, value):
    edges = measure.rising_edges(wave.time, wave.signals["clk"], float(environment("SIGNOFF_VDD")) / 2)
    start = edges[RESET_CYCLES + WARMUP_CYCLES]
    return start, start + value.cycles * value.period


def mean_between(wave, name, start, stop):
    inside = (wave.time >= start) & (wave.time <= stop)
    return float(np.trapezoid(wave.signals[name][inside], wave.time[inside]) / (stop - start))


def sum_at_fire_end(wave, value, guard=1e-9):
    """Mean SUM voltage at the end of P2 in fire cycles, where S_fire opens."""
    vdd = float(environment("SIGNOFF_VDD"))
    start, stop = window(wave, value)
    edges = measure.rising_edges(wave.time, wave.signals["clk"], vdd / 2)
    edges = edges[(edges > start + value.period / 2) & (edges <= stop + value.period / 2)] - guard
    fired = np.interp(edges, wave.time, wave.signals["d"]) > vdd / 2
    return float(np.mean(np.interp(edges[fired], wave.time, wave.signals["sum"])))


def ratio(decision_path="decision_path"):
    folder = Path(environment("SIGNOFF_DIR"))
    cycles = 250
    currents = {"high": 8e-6, "low": 1e-6}
    runs = {name: write_deck(folder, name, ipd, cycles, decision_path=decision_path) for name, ipd in currents.items()}
    blocks, loads = model.block_decks(folder)
    cpu = simulate([*runs.values(), *((deck, None) for deck in blocks.values())])
    (high_wave, high, high_wrong), (low_wave, low, low_wrong) = (read_run(runs[name][1], cycles) for name in ("high", "low"))

    print(f"ratio_error_pct = {measure.ratio_error_pct(high, low, 8):.6g}")
    print(f"supply_ua = {mean_between(high_wave, 'supply', *window(high_wave, high)) * 1e6:.6g}")
    print(f"packets_8ua = {high.packets:.6g}")
    print(f"packets_1ua = {low.packets:.6g}")
    print(f"packet_step_mv = {high.step * 1e3:.6g}")
    print(f"vsum_fire_8ua_mv = {sum_at_fire_end(high_wave, high) * 1e3:.6g}")
    print(f"vsum_fire_1ua_mv = {sum_at_fire_end(low_wave, low) * 1e3:.6g}")
    print(f"ratio_8_to_1 = {high.packets / low.packets:.6g}")
    print(f"wrong_decisions = {high_wrong + low_wrong}")
    print_fire_timing((high_wave, low_wave))
    print(f"cpu_minutes_per_run = {(cpu[runs['high'][0]] + cpu[runs['low'][0]]) / 2 / 60:.4g}")

    # the model at the same currents over the same window
    values = model.finished_parameters(folder, blocks, loads)
    model.print_parameters(values)
    program = model.compile_model(folder, values)
    model_high = model.model_reading(model.run_model(program, currents["high"], cycles), cycles)
    model_low = model.model_reading(model.run_model(program, currents["low"], cycles), cycles)
    transistor_ratio = high.packets / low.packets
    model_ratio = model_high.packets / model_low.packets
    transistor_error = (transistor_ratio / 8 - 1) * 100
    model_error = (model_ratio / 8 - 1) * 100
    print(f"model_ratio_8_to_1 = {model_ratio:.6g}")
    print(f"model_ratio_error_signed_pct = {model_error:.6g}")
    print(f"ratio_error_signed_pct = {transistor_error:.6g}")
    print(f"model_diff_pct = {abs(model_ratio / transistor_ratio - 1) * 100:.6g}")
    print(f"model_error_diff_points = {abs(model_error - transistor_error):.6g}")


def print_fire_timing(waves):
    """CLK fall to D, and D settled ahead of the first move of P2, worst over the runs."""
    vdd = float(environment("SIGNOFF_VDD"))
    delays = np.concatenate([measure.clock_fall_to_d(wave, vdd) for wave in waves])
    margins = np.concatenate([measure.p2_margins(wave, vdd) for wave in waves])
    print(f"clk_fall_to_d_ns = {np.max(delays) * 1e9:.4g}")
    print(f"p2_margin_ns = {np.min(margins) * 1e9:.4g}")


def run_pair(currents, cycles):
    """Two whole-circuit runs at once, by name: each one's waveform, reading and wrong decisions."""
    folder = Path(environment("SIGNOFF_DIR"))
    runs = {name: write_deck(folder, name, ipd, cycles) for name, ipd in currents.items()}
    simulate(runs.values())
    return [read_run(runs[name][1], cycles) for name in currents]


def macro():
    """The 8 uA to 1 uA ratio over a short window, for the drawn macro's own configuration."""
    (high_wave, high, high_wrong), (low_wave, low, low_wrong) = run_pair({"high": 8e-6, "low": 1e-6}, MACRO_CYCLES)
    print(f"ratio_error_pct = {measure.ratio_error_pct(high, low, 8):.6g}")
    print(f"ratio_8_to_1 = {high.packets / low.packets:.6g}")
    print(f"supply_ua = {mean_between(high_wave, 'supply', *window(high_wave, high)) * 1e6:.6g}")
    print(f"wrong_decisions = {high_wrong + low_wrong}")
    print_fire_timing((high_wave, low_wave))


def brownout():
    """5 uA in, and the supply dips to 0 V (1 us edges, 2 us at 0 V) after 40 cycles of the window."""
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    before, dip, after = 40, 20, 190
    first = RESET_CYCLES + WARMUP_CYCLES
    fall = FIRST_RISE + (first + before) * PERIOD + PERIOD / 4
    supply = f"pwl(0 {vdd} {fall:.6g} {vdd} {fall + 1e-6:.6g} 0 {fall + 3e-6:.6g} 0 {fall + 4e-6:.6g} {vdd})"
    deck, output = write_deck(folder, "brownout", 5e-6, before + dip + after, supply=supply)
    simulate([(deck, output)])

    wave = measure.read_wrdata(output, SIGNALS)
    edges = measure.rising_edges(wave.time, wave.signals["clk"], vdd / 2)
    fired = np.interp(edges - 1e-9, wave.time, wave.signals["d"]) > vdd / 2
    back = first + before + dip
    resumed = np.nonzero(fired[back:])[0]
    if not len(resumed):
        sys.exit("brownout: no packet after the supply came back")
    start = measure.reading(wave, first, before, vdd)
    end = measure.reading(wave, first + before + dip + after - 100, 100, vdd)
    density_before, density_end = start.packets / before, end.packets / 100
    print(f"cycles_to_first_packet = {resumed[0]}")
    print(f"density_before = {density_before:.5g}")
    print(f"density_last_100 = {density_end:.5g}")
    print(f"recovery_error_pct = {abs(density_end / density_before - 1) * 100:.4g}")
    print(f"supply_ua_last_100 = {mean_between(wave, 'supply', edges[back + after - 100], edges[back + after]) * 1e6:.5g}")


def burst():
    """1 uA with a 100 uA burst of 8 or 12 cycles from cycle 50 of the window, on the whole circuit and on the model."""
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    cycles, start, quiet, loud = 250, 50, 1e-6, 100e-6
    first = RESET_CYCLES + WARMUP_CYCLES
    runs = {}
    for length in (8, 12):
        rise = FIRST_RISE + (first + start) * PERIOD
        fall = rise + length * PERIOD
        source = f"pwl(0 {quiet} {rise:.6g} {quiet} {rise + 1e-9:.6g} {loud} {fall:.6g} {loud} {fall + 1e-9:.6g} {quiet})"
        runs[length] = write_deck(folder, f"burst_{length}", quiet, cycles, source=source)
    blocks, loads = model.block_decks(folder)
    simulate([*runs.values(), *((deck, None) for deck in blocks.values())])

    values = model.finished_parameters(folder, blocks, loads)
    program = model.compile_model(folder, values)
    for length, (_, output) in runs.items():
        wave = measure.read_wrdata(output, SIGNALS)
        fired = measure.fire_pattern(wave, first, cycles, vdd)
        charge = (quiet * cycles + (loud - quiet) * length) * PERIOD
        printed = model.run_model(program, quiet, cycles, burst=(loud, start, length))
        print(f"burst_{length}_ideal_packets = {charge / values['Q0']:.5g}")
        print(f"burst_{length}_packets = {int(fired.sum())}")
        print(f"burst_{length}_longest_run = {measure.longest_run(fired)}")
        print(f"burst_{length}_model_packets = {printed['packets']:.0f}")
        print(f"burst_{length}_model_longest_run = {printed['longest_run']:.0f}")


def offset():
    (_, low, low_wrong), (_, high, high_wrong) = run_pair({"low": 100e-9, "high": 1e-6}, 200)
    print(f"offset_na = {measure.intercept_na(low, high, 100, 1000):.6g}")
    print(f"wrong_decisions = {high_wrong + low_wrong}")
    print(f"packets_100na = {low.packets:.6g}")
    print(f"packets_1ua = {high.packets:.6g}")


def loop():
    folder = Path(environment("SIGNOFF_DIR"))
    deck, loads, extracted = loop_deck(folder)
    simulate([(deck, None)])
    printed = figures(deck.with_suffix(".log"))
    if not any(name == "pm_deg" for name, _ in printed):
        sys.exit(f"the loop deck printed no phase margin; see {deck.with_suffix('.log')}")
    for name, value in printed:
        print(f"{name} = {value:.7g}")
    print(f"loads_extracted = {int(extracted)}")
    for name, value in loads.items():
        print(f"{name}_load_ff = {value * 1e15:.4g}")


def linearity():
    """The model from 10 nA to 10 uA over 65,536-cycle windows, with its parameters from this corner's block runs."""
    folder = Path(environment("SIGNOFF_DIR"))
    values = model.block_parameters(folder)
    model.print_parameters(values)
    program = model.compile_model(folder, values)
    currents = np.logspace(np.log10(10e-9), np.log10(10e-6), LINEARITY_POINTS)
    counts = np.array([model.run_model(program, current, LINEARITY_CYCLES)["packets"] for current in currents])
    inl = measure.endpoint_inl(currents, counts)
    full_scale = 10e-6
    inl_pct = inl / full_scale * 100
    with (folder / "linearity.csv").open("w") as table:
        table.write("current_a,count,inl_pct_of_10ua\n")
        for current, count, error in zip(currents, counts, inl_pct):
            table.write(f"{current:.6e},{count:.0f},{error:.6f}\n")
    print(f"points = {len(currents)}")
    print(f"count_10na = {counts[0]:.0f}")
    print(f"count_10ua = {counts[-1]:.0f}")
    print(f"inl_pct = {np.max(np.abs(inl_pct)):.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("ratio", "offset", "loop", "brownout", "linearity", "burst", "macro"))
    parser.add_argument("--decision-path", default="decision_path",
                        help="the file under benches/ that closes DEC to D (ratio only)")
    arguments = parser.parse_args()
    try:
        if arguments.bench == "ratio":
            ratio(arguments.decision_path)
        else:
            {"offset": offset, "loop": loop, "brownout": brownout, "linearity": linearity, "burst": burst,
             "macro": macro}[arguments.bench]()
    except measure.MeasureError as error:
        sys.exit(f"{arguments.bench}: {error}")


if __name__ == "__main__":
    main()
